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
