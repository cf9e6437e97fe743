Logic: cal_fail after two disturbances of a healthy loop
========================================================

A loop locked at tt with k = 4 (900 MHz) sits on band 5, which reaches the
target with margin. The case relock_after_close_slowdowns in bench logic
slows the ring by 10 % for one lock window, twice, 100 µs apart. On the RTL
with the count of losses as it was, the first slowdown cost lock once and the
loop locked again on band 5 at 18.31 µs. The second came after about 143 held
windows, fewer than RELOCK_CLEAR_WINDOWS (256), the search came back to
band 5 with RELOCK_LIMIT losses counted, and cal_fail was asserted at
114.46 µs. The sequencer stopped in the fail state with lock low and the trim
no longer tracking, and only a restart would have brought it back.

Cause: the count of losses at one band cannot tell a loop railed just beyond
its band's reach from a healthy loop that was disturbed twice in a short time.
Both come back to the same band after RELOCK_LIMIT losses.

Fix: at that point the neighbour across the target is tried before cal_fail.
The side comes from the search count of the chosen band (above 64 gives the
next slower band, a higher code), and from the losing window when that count
is exactly 64. cal_fail is asserted when there is no such band (band 0 or 15
at the end), or when the neighbour does not lock within LOCK_TIMEOUT_CYCLES
or loses lock before RELOCK_CLEAR_WINDOWS windows of held lock. A railed loop
always has its target beyond the end it is railed at, so the just-out-of-reach
cases still end in cal_fail on band 15 and band 0, at the same times as
before (24.86 and 23.58 µs).

A first version stepped towards the losing window's count error instead. In
relock_after_close_slowdowns the slowdowns give low counts, so it moved to
band 4, whose reach ends 1.2 % below the target, and locked there at
118.62 µs. The search count points to band 6 instead, which reaches the
target with 5.7 % margin, and the loop locked there at 117.99 µs. Across the
three band tables that side leaves at least 1.8 % margin whenever the count
is off 64 by a whole count, while the side of the losing window could miss the
target by 3.7 % (ss, k = 8).

relock_step_out_of_reach scales band 6 until the target lies 0.3 % above its
reach. The loop locked railed on band 6 at 117.98 µs, lost lock and stopped
in the fail state with cal_fail 9.67 µs after the second slowdown. With these
two cases the bench passes all 49, and the band search with its sign reversed
fails 48 of them.

A search count that reads exactly 64 leaves the side to the losing window. On
the ss table that neighbour misses the target at k = 6 and k = 4, so two close
disturbances there still end in cal_fail. That case stays open.
