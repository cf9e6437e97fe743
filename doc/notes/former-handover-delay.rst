former: hand-over too slow for 1.3 GHz
======================================

In the first cut the new select line rose 185 ps and the old one fell about 370 ps after the
new phase's rising edge (divider.sp, tt, k = 8, 1000 MHz). The hand-over has to finish while
the old phase is still high, which at 1300 MHz is 385 ps after that edge, so almost no
margin was left at tt. The x nodes were slowed by keepers with long channels and by a reset
transistor's drain, and the selector took 230 ps from phase to sel. The keepers were
shortened to 0.5 um, the set stacks widened to 1.5 um (2 um for the token device), the clear
pfet to 2 um and the select-line inverters to 2/1 um, and the selector's pass gates and
output inverter were enlarged. Wider phase devices in the stacks (2 um) gained another 20 ps
but moved the p0 and p90 high times apart by up to 3 ps, so they were kept at 1.5 um. The
old line now falls 220 to 250 ps after the new phase rises, leaving 133 to 165 ps of the
window at 1300 MHz at tt. That is not yet enough for the slow corner.
