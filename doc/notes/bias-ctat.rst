Bias CTAT branch
================

A first CTAT branch placed a res_high_po of 200 to 400 kOhm from ng to vss, in parallel with the unit
diode MN1, so that part of the core current would follow Vgs/R. In the operating point of a scratch
deck at tt the core settled at 1.8 to 4.7 uA instead of 10 uA, and the result did not move
monotonically with Rs, because with the diode starved by the resistor the multiplier has a second
stable low-current state. The resistor was removed.

Without a CTAT branch the cell's i_osc rose by about 85 % from -40 to 125 °C, and the bias-fed ring
at a fixed code moved +30 % at tt (atilt-quad design review, R25), far beyond the tuning reach left
after the band search.

The CTAT current now comes from a Vgs/R core of its own (MC1, MC2, MP3, MP4, RC). Two versions of
it failed in a DC temperature sweep of a scratch deck. With the start-up pulling pc to vss, MC2 had
no drain headroom and the core latched at 72 uA with the start-up on. With standard pfet_01v8
mirrors the diode left pc near 0.8 V, MC2 again sat in triode, cy rose to vdd, and the start-up
never released below 35 °C. The mirror pair is now pfet_01v8_lvt, the start-up lifts cy through a
follower, and MC1 is wide enough to sit near weak inversion, so Vgs falls with temperature. In the
scratch sweep at tt the CTAT core gives 10.6 uA at -40 °C and 8.3 uA at 125 °C, against 7.9 and
13.3 uA from the beta multiplier.

Both outputs take the two cores in the same ratio (PTAT 3.7 um, CTAT 4.3 um of pfet). That ratio was
set on the ring rather than on the bias, because the ring at a fixed current slows by about 9 %
from -40 to 125 °C, so the tail current is left to rise slightly with temperature. The results are
in the bias description, section 3, and the drift bench figures in the ring description.
