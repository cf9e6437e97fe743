Bias: second operating point from a zero start
==============================================

The design review (R36) reported that the bias at ss, 125 °C settled at
9.60 uA a finger instead of 8.19 uA when every node started at zero with the
supply at full and en rose 0.2 us later. The candidates named were the CTAT
core's capacitor node cy, which floats while en is low, and a start-up injector
that stays on.

The same deck, with the same cell netlist, was run through the sign-off tool
at ss, 125 °C and settled at 8.194 uA in all three copies. A trace deck then
started the cell from five states at tt, ss and ff at -40, 27 and 125 °C: from
the operating point with en low, from a 1 ns supply ramp, from every node held
at zero, with cy held at vdd and with cy at 0.8 V, with en rising 0.2 us or
1 us later. cy sits anywhere from 0 to 1.0 V when en rises, depending on
how the supply came up, and every start ended at the en-step point within
0.02 % after 12 us. DC sweeps of temperature from -40 to 125 °C and back, and
of the supply from 0 to 1.89 V and back, with en tied to the supply, gave the
same currents in both directions at tt, ss and ff, so the cell has no second
stable point in that range.

The log of the review's run shows that ngspice ran with no compatibility mode,
while the kit's own ngspice start-up file, and every run of the project,
select the hsa mode that the kit's model files are written for. In that deck
the review read i_osc at 0.892 V, against 0.841 V here. The 9.60 uA point
therefore comes from a different evaluation of the kit's device models, not
from a state of the cell, and the cell is unchanged.

Two copies in benches/bias.sp now start with every node held at zero in the
operating point and en held low for 0.2 and 1 us. The project row
bias_zero_start holds their settled i_osc and i_cp within 1 % of the en-step
copy at both temperature ends of every corner. The results are in the bias
description, section 3.
