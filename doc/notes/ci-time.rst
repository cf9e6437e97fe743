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
3        sensor latch behind inverters (the comparator's      280.3 CPU-
         memory of 0.54 to 0.74 deg removed), quad tracking   minutes, 2693
         of 1 or 2 codes, quad offset bound 0.9 deg, band     s wall, on a
         ratios by corner and finer early reads; loop         slower machine
         response window timed by the model's decay; lock     (about 203 at
         runs stopped 0.1 µs after lock and hold; model       the rate of
         rows read only for bands a search can choose;        attempt 2)
         divider's 1000 MHz case left out after a stopped
         800 MHz chain; qsense bench measures the memory
======== ==================================================== ==============

The third run's benches that did not change took 1.03 (ring) to 1.87 (bias)
times their wall time in the second, and the loop bench's own CPU figure per
time point rose by about 1.6 times, so the machine ran slower in the third
run for a cause not found. The estimate of about 203 scales each changed bench
of the second run by its own count of simulated time (quad, 13.4 % less) or
time points (loop 10 %, lock 17 % less), and adds the fault reruns' and the
sensor bench's changes measured side by side (6.4 minutes less, 3.6 more).

2. Cause of what is left
------------------------

At the rate of the second run the quad bench takes about 87 of the
simulation's minutes. Its last three search steps and its tracking fall
within about 0.6 deg of the null, where no decision's sign is certain early,
so they wait in full on the averagers' time constant, which the ripple
allowance of the I/Q budget sets (block description of the sensor, section
5). Most runs still count the ring twice before the search, because mismatch
moves its frequency by up to 5 %. The loop and lock benches take about 46
minutes, set by the lock, the 0.4 µs hold that the lock rule asks for and the
ss response, whose decay time constant is 0.33 µs. After three recorded
attempts the budget stays unmet in the pending list with these figures.
