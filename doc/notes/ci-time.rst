CI time over its budget
=======================

The whole CI must fit 180 CPU-minutes, so that it ends inside 120 minutes on a
machine with two cores. It does not yet. Each attempt below cut time by how the
benches run, with no row, sample, corner or temperature dropped.

1. Attempts
-----------

======== ==================================================== ==============
Attempt  Change                                               Whole CI
======== ==================================================== ==============
1        model, ring and drift benches shortened, divider     about 290 CPU-
         on KLU with a short reset, loop measuring only the   minutes
         blocks it needs, lock runs of 1.6 µs; the quad       (estimated,
         bench's settled start and logic schedule and the     one run
         restored divider sweep cost more than was saved      stopped)
2        quad decisions clocked once their sign is certain,   225.9 CPU-
         its reset held 1 ns and its starts from each         minutes, 2344
         corner's nominal levels; loop and lock rings         s wall
         started at their running levels, loop released at   (``.ci/run``,
         40 ns with a 0.6 µs response window, lock runs of    clean clone)
         1.2 µs; divider source runs on the chain alone
         with a smooth clock source; drift search stopped
         early, dtrim codes stepped with osc, qsense ramp
         shortened, model end tables only where a search
         can choose
======== ==================================================== ==============

2. Cause of what is left
------------------------

The quad bench takes 100 of the 199 minutes of simulation. Near the null no
decision's sign is certain early, so the last three search steps and the
tracking wait in full on the averagers' time constant, and the tracking walks
1 to 3 codes because the comparator remembers its last decision by about
0.2 deg (note on the quad bench's run time). The loop and lock benches take 52
minutes, set by the lock itself, the 0.4 µs hold that judges it and holds the
spur window, and the step response that the model is compared on. The next
attempt can take the comparator's memory out at its cause, which would also
shorten tracking, and start the ring's switched-off band nodes settled.
