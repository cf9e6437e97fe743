quad bench: trim decisions taken before the averagers had settled
=================================================================

The quad bench took its six search decisions 57, 37, 37, 17 and 17 ns after
each code step and clocked the comparator every 20 ns. The logic waits 7
reference cycles (140 ns) and clocks the comparator once a decision. With the
averager's slow pole near 22 ns and a step of up to 0.6 deg a code, the
residual of the step before each decision was 0.3 to 0.9 deg, against the
0.1 deg of settling that the architecture allows at a decision. A wrong
decision moves the trimmed code by up to that residual. A schedule that
settled every decision on that averager would have run about 550 ns, twice the
CPU time.

The averager was made faster (see qsense-averager-speed). The bench now
computes every wait from the step that the code has just made, as
tau*ln(step/0.1 deg), with tau taken from the qsense bench and a tenth added
(12 ns at tt and ff, 18 ns at ss). The comparator gets one 5 ns pulse a
decision and the code moves as the pulse falls, as in the logic. Tracking in
the drift case moves one code a decision, each settled the same way, and ends
once the comparator turns or the code is pinned at 0 or 63.

On the committed ring, trim and divider cells at tt, nominal, the old bench
with the old sensor and the new bench with the new sensor both ended at code
24, with 1.67 and 1.67 deg of spacing error after trim, 3.70 and 3.73 deg
before it, and 0.71 and 0.62 % of duty error. The run simulates 334 ns at tt
(old 311 ns) and about 465 ns at ss, and took 70.5 s of CPU time at tt against
69.9 s before, with the machine loaded by other runs.

The CPU time a run did not come down to the 45 s that was aimed at. ngspice
spends about 0.21 s a simulated ns on this netlist (2261 equations, 4.7
Newton iterations a time point at 20 ps steps), and neither vntol nor abstol
changes the iteration count. A 30 ps step moved the rising spacing by 0.28 deg
and the duty by 0.2 %, and 40 ps by 0.76 deg and 0.5 %, against 0.13 deg and
0.02 % between 10 and 20 ps, so the step stays at 20 ps (50 an oscillator
cycle). With the 64-transistor duty trim, the quad bench with 16 samples and
the drift case took 1460 s of CPU time at tt and 1623 s at ss for 17 runs,
86 and 95 s a run, with the machine loaded by other runs. This stays open.

With the ring's duty servo, osc sits at half the supply at the DC operating
point. At ff, -40 C, mismatch sample 7 failed gmin and source stepping and
the transient operating point then ran until the bench's 15 minute limit. The
bench now sets ring1 low as an initial condition. With it the operating point
of ff samples 1 to 8 converged, sample 7 through source stepping, and a whole
run at tt, nominal, ended at code 31 with 0.99 deg after trim.

Settled decisions, search and tracking
--------------------------------------

The bench now runs the logic's trim on a part that runs settled at 1000 MHz
from its first decision (see the note on the settled start). Every decision
waits tau*ln(step/residual) after the code step before it, with residual
0.1 deg, half the 0.2 deg that the architecture gives ripple and settling
(the sensor's ripple at the decision is ±0.014 to ±0.086 deg), step the code
step times 0.6 deg, and tau 12.3, 16.8 and 9.1 ns at tt, ss and ff (16.8 ns
in the drift case), the present sensor's 3 deg step settling time to 0.1 deg
over ln(30) with a tenth added. The first decision waits for a start error
of 70 deg, which covers the XOR's false step while the divide-by-2 is held.
The deck sums the residuals of every earlier step at each decision and
prints the worst as settle_residual_deg (0.114 deg at ss). A first form
settled to 0.05 deg with the earlier sensor's tau of 12, 18 and 8.2 ns; the
decision times below are from that form.

After the search the bench tracks as S_LOCKED does. A code moves after four
decisions one way, and on a settled part at an unchanged code those four
decisions are the same, so the deck simulates one and counts four. Tracking
ends when the decision turns (or the code is pinned at 0 or 63), and the
spacing is measured over the periods just before that decision, on the code
at which it turned. The spacing at the code before the last move is measured
too, and the point midway between the two is printed as iq_null_deg, the
spacing at which the comparator changes its mind.

The decisions fall at the following times.

==========  ===========  ===========  ==============
Corner      First        Search end   Tracking step
==========  ===========  ===========  ==============
tt          91 ns        348 ns       34.8 ns
ss          134 ns       508 ns       49.7 ns
ff          63 ns        247 ns       25.4 ns
==========  ===========  ===========  ==============

Decisions that disagree at one code
-----------------------------------

In the first 16-sample runs at tt, ss and ff, 46 of 48 runs decided some code
once late and once early, 52 times in all, always between a search decision
and a later tracking decision at the same code. In 49 of the 52 both
decisions repeated the decision before them. The spacing measured at such a
code lay 0.14 to 0.15 deg from the comparator's turning point in the two tt
samples that were read, three times the residual bound. A run at tt with
residual 0.002 deg (every wait 1.6 to 2.3 times longer, 2 samples) took the
same search decisions and disagreed at the same codes, so the averagers'
settling is not the cause. In that run sample 1 turned at code 28 at 800 ns
instead of code 27 at 420 ns, and its ring ran 0.06 % faster, so the part
itself still drifts by about one code (0.3 to 0.5 deg) over 500 ns. The
ring's duty servo is the likely slow node. Each start sets its output to the
level the start before read over 8 to 25 ns, and in ss sample 3 that level
went on moving from 1.086 to 1.108 and 1.122 V over three starts, while the
servo sets the oscillator's duty, which is the I/Q spacing. A start that
waits for the servo, or sets it from a longer read, is the next step. This
is open.

Run time
--------

The schedule simulates about 420 ns at tt, 600 ns at ss and 300 ns at ff,
and a trim with the drift case about twice that at 18 ns. The search's
waits take 19.4 tau, the first decision 7.2 tau and each tracking step
2.5 tau. At 0.21 s of CPU time per simulated ns this is about 90, 130 and
65 s a run, against 40 s at tt that was aimed at. The first 16-sample runs
took 258 to 782 s of wall time a run with 13 to 17 processes sharing 8
cores. The last ones took 118 to 172 s at tt, 157 to 261 s at ss and 116 to
165 s at ff, and 369 and 434 s for the tt and ff drift cases, with 6 to 10
processes sharing the machine. None of these is a clean CPU figure.
