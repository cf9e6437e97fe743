PFD reset pulse too long
========================

In benches/pfd.sp at tt the first cut gave a reset pulse of 354 ps. Its reset NOR took up and dn
from the output buffers, so the loop ran through the flip-flop, both output stages, the NOR and two
delay inverters. The NOR now takes the two qb nodes, the delay inverters and the reset driver were
widened, and the qb pull-up was raised to 2 um. The pulse is now 217 ps. The skew between up and
upb fell from 22 ps to 5 ps when the first inverter of the upb path was widened to match the
transmission-gate path.
