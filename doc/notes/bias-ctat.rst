Bias CTAT resistor across the diode
===================================

A first CTAT branch placed a res_high_po of 200 to 400 kOhm from ng to vss, in parallel with the unit
diode MN1, so that part of the core current would follow Vgs/R. In the operating point of a scratch
deck at tt the core settled at 1.8 to 4.7 uA instead of 10 uA, and the result did not move
monotonically with Rs, because with the diode starved by the resistor the multiplier has a second
stable low-current state. The resistor was removed. The cell carries no CTAT branch yet, so the
temperature drift of i_osc is that of a plain beta multiplier and has not been simulated. A Vgs/R
branch with its own feedback device needs three or four more transistors.
