divider: bench run time
=======================

The divider bench runs at three corners and both temperature ends, and the break-before-make
fault reruns it at every one of them. Each run took 113 to 174 s in sign-off. It swept every k
from 0 to 8 at both 800 and 1000 MHz, 162 oscillator periods each, and then ran the ring case
with the chain held in reset for 15 ns, 452 ns of transient in all.

Its cost is time points and device evaluation. In the 1000 MHz run at ss, -40 °C (schematic,
nominal) ngspice accepted 10792 points for 167 ns and spent 72 % of its time loading the
devices and 19 % factoring and solving the matrix (``rusage all``, with other simulations
sharing the machine). The changes tried are listed below, each on that run.

=============================================  ===================================  ========
Change                                         Effect                               Kept
=============================================  ===================================  ========
KLU solver (``.options klu``)                  same points and figures, CPU time    yes
                                               92.8 to 57.8 s
Bias, pump and ring left out (scratch copy)    CPU time 92.8 to 73.2 s              no
Time step 1/12 of a period instead of 1/50     23 % fewer points, least clear       no
                                               margin at 1000 MHz 240.1 to 229.0 ps
=============================================  ===================================  ========

The ring case needs the bias, pump and ring in the same deck, and ngspice's ``.if`` cannot
leave them out of the other runs, so they stay. The coarser step moved a margin by 11 ps, so
the step stays at 1/50 of a period.

The bench now does each piece of work once. The ring runs at its full amplitude within 2 ns
of its supply ramp, so the chain is held in reset for 6 ns instead of 15 ns, and its run
closes five periods (k = 0 to 4) at the slowest ring (1304 MHz at ss, 125 °C). Every k that
a source run does not judge counts as a ratio error.

A first form split the k sweep between the two source runs (odd k at 800 MHz, even k at
1000 MHz) and judged k = 1 to 4 from the ring, 259 ns in all. That left half the cases of the
row's sweep out, so every k is judged again at both clocks, and the cost is carried in the CI
budget instead. With KLU and the short reset the present form took 190 s of CPU time at ss,
-40 °C (signoff sim, schematic, nominal, other simulations sharing the machine), and met
every row there.

The table gives the run times of the first bench, the split form and the present form, each
one divider bench run by signoff sim (schematic, nominal) with other simulations sharing the
machine at a load of 6 to 11 on 8 cores, so wall times are long and the CPU times compare
better. The first bench at ss, 125 °C was run with the present former.

==========  ================  ===============  ==============
Corner      Bench             Wall time, s     CPU time, s
==========  ================  ===============  ==============
ss, 125 °C  first             293              192
tt, -40 °C  split             177              121
tt, 125 °C  split             159              103
ss, -40 °C  split             127              110
ss, 125 °C  split             120              102
ff, -40 °C  split             179              129
ff, 125 °C  split             150              103
ss, -40 °C  present           191              190
==========  ================  ===============  ==============

The split form cut the CPU time to 0.53 of the first bench's at ss, 125 °C, and the present
form costs about 1.7 times the split form. The sweep itself sets the floor, 162 oscillator
periods for the nine k at 800 and 1000 MHz with 50 steps a period.
