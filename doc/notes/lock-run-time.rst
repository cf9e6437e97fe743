Lock bench run longer than its measurement
==========================================

Each lock run simulated 2.4 us at 20 ps steps, about 12 minutes at tt, and a
slower machine took over 30 minutes a run. Lock came at 1.09 and 1.11 us, so
most of the run was the 1 us of held lock that the measurement asked for and
the margin behind it.

Fix. The hold is 0.4 us, which is longer than the loop's slowest time
constant (about 0.25 us, the tail of the lock transient at tt) and holds the
loop bench's spur window, so a lock that is reached is seen to hold. The run
stops at 1.6 us, so a lock up to 1.2 us is still judged, and power is averaged
over the last 0.4 us, 20 whole reference periods in lock.

At tt the runs locked in 1.086 us at ratio 16 (held 0.514 us) and 1.106 us at
ratio 20 (held 0.494 us), with 4.255 mW at ratio 20 (lock bench, tt, 27 °C,
schematic). Each run took 11.6 to 11.8 minutes of wall time, 20.8
CPU-minutes for the two, on a machine where about ten simulations shared
eight cores. The start of the lock transient is the ring-start lift (see that
note), which a later release would leave out of the run. The deck has not been
changed that way.

The ring now starts at its running levels, lock comes at 0.41 and 0.59 us,
and the run stops at 1.2 us (see the note on the run time of the loop and
lock benches).

Run stopped at the end of the hold
----------------------------------

At 1.2 us the two runs still took 478 CPU-seconds each in the whole
sign-off run. The steps sit at the 20 ps maximum nearly throughout, so the
CPU time divides over the phases as the time points do. The table gives
that division for the sign-off run.

==========  =====================  ===============  ===============
Phase       Span                   Ratio 16         Ratio 20
==========  =====================  ===============  ===============
start       0 to 0.04 us           16 s (3 %)       16 s (3 %)
lock        0.04 us to lock        146 s (31 %)     218 s (46 %)
hold        0.4 us from lock       160 s (33 %)     159 s (33 %)
rest        to the end at 1.2 us   157 s (33 %)     85 s (18 %)
==========  =====================  ===============  ===============

The lock from vmid is the figure judged, and the hold is the lock rule that
the loop bench shares. The rest judged nothing, because power is averaged
over the last 0.4 us, which lies in lock in both runs. Each run now stops
0.1 us after its lock and hold, at 0.9 us at ratio 16 and 1.1 us at ratio
20. A run that has not held lock for 0.4 us by its end reads no lock and
fails, so a later lock is seen as a failure and not as a shorter figure.

The table gives the runs of the lock bench at tt, 27 °C, schematic, made
with ``signoff sim`` and ``-j 1``, with other simulations sharing the
machine (load average 2 to 8 on eight cores). The time points are exact for
each deck. CPU time is ``time`` over the command, and the wall time is read
from each run folder. The projected figure scales the sign-off run's 478
CPU-seconds by the time points.

=========  ======  ===============  ==========  ==========  ========  ==========
Ratio      Stop    Time points      CPU         CPU         Wall      Projected
                   before, after    before      after       after     CPU
=========  ======  ===============  ==========  ==========  ========  ==========
16         0.9 us  62332, 46705     491.5 s     356.2 s     356 s     358 s
20         1.1 us  62367, 57174     478 s       594 s       595 s     438 s
=========  ======  ===============  ==========  ==========  ========  ==========

At ratio 16 the earlier deck was run again just before the new one, under
similar load, and the run fell by 28 %. At ratio 20 the before figure is
the sign-off run's, and the after figure comes from one command that ran
both ratios in turn under heavier load (load average 7 to 8, 997
CPU-seconds for the two, ratio 16 taking 403 s of it), so the two are not
comparable. The time points fell by 8 % there.

Both locks are exactly as before, 0.406 and 0.586 us, because nothing up to
the lock changed. Power at ratio 20 moved from 4.3874 to 4.3876 mW, its
window being 0.1 us earlier (0.7 to 1.1 us). Over the two runs the bench
takes 796 CPU-seconds at the sign-off run's rate instead of 956, 2.7
CPU-minutes less.
