Logic: neighbouring bands swapped on the count's phase
=====================================================

After the ring's output stage gained its duty servo, the band tables were made
again from the ring bench and ``signoff sim signoff/atilt_quad.toml logic``
failed one case of 49 (three cocotb tests), the start-up at tt with k = 6
(950 MHz). The search kept band 5 (912.5 MHz at vmid) while the check allows
band 4 (970.8 MHz) only, because band 5 lies 1.13 counts of a 64-count window
farther from the target than band 4, and the check allows one count.

Cause: every q2 count reads one high or one low with the phase of q2 at the
window's edges, so the difference of the two counts that the fifth step
compares is uncertain by nearly two counts. On a 32-cycle count that is 3 %
of the target, which is wider than the check's one count (1.6 %).

Fix: the last two search counts, which choose between the fourth step's band
and its neighbour, run over CHOICE_COUNT_CYCLES (64) instead of COUNT_CYCLES
(32). Their difference is then uncertain by less than one count of 64. The
first three binary steps keep the short count, because a wrong bit there is
caught by the neighbour comparison. The search takes 1.28 us longer, and lock
from reset grows from 374 to 438 reference cycles at the defaults.

Doubling every count was tried first and made both no_band_fast_enough and
no_band_slow_enough fail, because cal_fail then came at 15.91 us, after the
15 us by which the bench expects either lock or cal_fail.

After the fix the logic bench gave 0 failures of 49 cases and 0 unknown
outputs at tt (``signoff sim ... logic``, 27 s), and the band search sign
fault, applied to a copy, still failed 48 of 49 cases. The model reads the new
parameter from the RTL, and its tests were updated to the two counts.
