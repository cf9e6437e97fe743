Ring: per-stage starving left no tuning range
=============================================

The first ring had a degenerated pfet source and nfet sink in series with
every inverter (source, switch, switch, sink between the rails, 0.4 V across
each degeneration resistor). In a single-point version of benches/ring.sp at
tt the frequency moved by 1 to 2 % over the whole vctl window while the
mirror current moved by 15 %.

The cause is pfet headroom. The kit's pfet_01v8 has a threshold near 1.0 V,
and with 0.4 V of degeneration plus the source's saturation voltage the pfet
switch was left with a gate drive of 1.1 to 1.2 V. The switches then limited
every edge and the sources sat in triode, so the mirror current had almost no
say. Low-threshold switches (pfet_01v8_lvt, L of 0.35 um or more) carry too
much gate capacitance per unit current to reach 1.3 GHz when starved.

The fix was one shared degenerated nfet tail under all three inverters, with
a 200 fF MIM capacitor holding the starved rail, and pfet_01v8_lvt pull-ups
from vdd. The ring current then equals the tail current, and the frequency
follows it (about 0.2 of f per volt).
