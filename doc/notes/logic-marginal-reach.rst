Logic: endless relock just beyond a band's reach
================================================

After the band tables were made again from the ring bench, ``make logic``
(bench logic) failed one case of 44. no_band_slow_enough scales the tt table
by 1.5 and asks for 800 MHz at k = 0. With the new table, band 15 scaled by
1.5 bottoms out at 802.0 MHz, only 0.25 % above the target, where the old
table had left it about 20 % above. The case ended with no cal_fail, lock
asserted during the run and the sequencer in state 4 (trim) instead of 8.

Cause: the loop was railed at the bottom of band 15 and slipped about 50 ps a
reference cycle. That is 0.16 counts a window, below the one count in 64 that
the lock windows resolve, so two exact windows came and lock was declared. A
window with one count too many followed a few windows later, lol dropped lock,
and the new search chose band 15 again. The lock timeout starts at each
release, so it never ran out, and the logic cycled through search, lock and
loss of lock without end. Run on the RTL as it was, a target 0.3 % beyond
band 15 or band 0 gave eight locks in 80 µs and no cal_fail.

Fix: the logic counts the losses of lock at one band. When RELOCK_LIMIT (2)
losses have been seen at a band and the next search ends on it again,
cal_fail is asserted and the sequencer stops in the fail state with that band
applied. A search that chooses another band, RELOCK_CLEAR_WINDOWS (256)
windows of held lock, a RATIO write, a restart, power-down and reset clear
the count. The cases just_too_fast_at_band_15 and just_too_slow_at_band_0 put
the target 0.3 % beyond the end band and expect two locks on that band, then
cal_fail. It came at 24.86 and 23.58 µs (tt, k = 0 and 8). The case
relock_after_glitches checks that two disturbances separated by a long lock
give no cal_fail.

no_band_slow_enough and no_band_fast_enough now take their scale from the
table, with every band's reach 15 % beyond the target, and fail if the margin
is under 10 %. loss_of_lock slows the ring until the target lies 5 % above the
band's reach. With these changes the bench passes all 47 cases, and the band
search with its sign reversed fails 46 of them.

A loop that slips less than about one count in 256 windows (near 60 ppm) is
cleared before its next loss, so it still relocks without cal_fail. That case
stays open.

The step at RELOCK_LIMIT was changed later so that a healthy loop disturbed
twice is not stopped. The neighbour across the target is now tried first, and
cal_fail follows when there is none or when it fails too (note "Logic:
cal_fail after two disturbances of a healthy loop").
