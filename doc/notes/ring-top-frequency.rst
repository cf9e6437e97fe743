Ring: fastest clock above the vctl window
=========================================

The divider chain and the duty trim must pass the fastest clock the ring can
make, band 0 with vctl at vdd, and the chain must not miscount there. A current
limit in the tuning path, just above the window's top at 1.25 V, would bring
that down to band 0 at about 1.3 V. Before one was built, the V-to-I was
measured above the window.

A DC sweep of vctl in a scratch deck (ring fed by the bias cell, schematic)
showed that the V-to-I already limits itself. The V-to-I transistor leaves
saturation once vctl passes its drain, the gate of the pfet diode, by a
threshold. The voltage on its degeneration resistor, which sets the tuning
current, rose as follows (tt at 27 °C, ss at 125 °C, ff at -40 °C).

====== ========== ========== ============= ================
Corner at 1.25 V  at 1.85 V  Rise above    Slope halves
                             1.25 V        between
====== ========== ========== ============= ================
tt     0.626 V    0.824 V    +32 %         1.45 and 1.55 V
ss     0.656 V    0.799 V    +22 %         1.35 and 1.45 V
ff     0.607 V    0.880 V    +45 %         1.55 and 1.65 V
====== ========== ========== ============= ================

The tuning tail carries only part of the rail current, so the frequency rises
much less than the tuning current. Run with --at top=1 (make ring-top), the
ring bench reads band 0 with vctl at vdd 40 ns after start. It runs 3 to 8 %
above band 0 at 1.25 V at every corner and temperature end (section 3 of the
ring's block description), and the fastest settled clock is 1864 MHz
(ff, -40 °C). A limit at 1.3 V could remove no more than those few percent,
and its knee would have to sit above 1.25 V at ss, where the slope already halves
between 1.35 and 1.45 V. No limit was added. The rest of the top is band 0
itself at the fast corners, which the bank needs for its coverage at ss.

Started instead from a ramp of vddo while the bias already ran, as the
divider bench's ring run starts, the same ring at ff, -40 °C ran 2277 MHz in
its first 6 ns, 2168 MHz at 42 ns and 2159 MHz at 195 ns, against 1867 MHz
from the operating point (scratch deck, band 0, vctl at vdd, schematic). The
ramp lifts i_osc by about 95 mV (0.938 against 0.843 V at 200 ns), and the
bias cell's filter takes microseconds to bring it back. The same start gave
1670 to 1770 MHz at tt, 27 °C and 1300 to 1357 MHz at ss, 125 °C. That start,
not the V-to-I, sets the fastest clock the divider chain sees.

The first duty servo had its 200 fF from vdcc to vss, so after such a ramp
vdcc started at 0 V, MNS was off and osc stayed flat for 20 to 40 ns while the
OTA slewed. The capacitor now goes to vdd, which holds vdcc high through the
ramp, and osc runs from about 2 ns.
