Ring: tail in triode at the top of the window
=============================================

With a standard nfet tail degenerated to 0.35 V at the nominal current,
benches/ring.sp at tt gave a local gain of 30 %/V at the bottom of the vctl
window and under 10 %/V at the top. The starved rail sat near 0.55 V, which
left the tail about 0.1 V of drain voltage once the V-to-I current had raised
the drop across its resistor.

Changing the input diode and tail to nfet_01v8_lvt lowered the tail's
saturation voltage but raised the ring current by about 20 %, so every band
moved up and the tail was reduced to 76 um. The degeneration resistors of the
input diode and tail were then shortened, so that the drop is 0.23 V at the
bottom of the window and 0.30 V at the top. The tail stays saturated, and the
local gain in benches/ring.sp at tt is now 15 to 25 %/V.

The same tail was still in triode at ss, 1.71 V and 125 °C above vctl 0.9 V
(0.185 V across it at 1.25 V against a saturation voltage of 0.233 V, atilt-quad
design review, R23), because the V-to-I current added to the one tail and the
bias current itself rose by about 40 % from 27 to 125 °C. Three changes give it
room. The ring's pull-downs are now nfet_01v8_lvt, which lifts the rail by about
0.08 V. The V-to-I drives a tail of its own, so the fixed tail's drop no longer
grows with vctl. The bias current is nearly flat over temperature. In a scratch
deck at ss, 125 °C, vctl 1.25 V, the rail sits at 0.62 V and the fixed tail has
0.41 V across it against a saturation voltage of 0.18 V (at -40 °C, 0.41 V
against 0.11 V).
