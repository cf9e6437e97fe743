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

The bench now does each piece of work once. The two source runs share the k sweep, odd k at
800 MHz and even k at 1000 MHz, so that every k is judged once and each clock sees periods
from almost no rotation (k = 0 or 1) to a rotation in nearly every cycle (k = 7 or 8). Every
k that neither run judged counts as a ratio error. The ring runs at its full amplitude within
2 ns of its supply ramp, so the chain is held in reset for 6 ns instead of 15 ns, and the ring
run judges k = 1 to 4, a rotation in every period, over four periods that close at the
slowest ring (1304 MHz at ss, 125 °C). The three runs now simulate 259 ns in all.

The table gives the run times of the bench before and after, each one divider bench run by
signoff sim (schematic, nominal) with other simulations sharing the machine at a load of 9 to
11 on 8 cores, so wall times are long and the CPU times compare better. The earlier bench at ss,
125 °C was run with the present former.

==========  ================  ===============  ==============
Corner      Bench             Wall time, s     CPU time, s
==========  ================  ===============  ==============
ss, 125 °C  earlier           293              192
tt, -40 °C  present           177              121
tt, 125 °C  present           159              103
ss, -40 °C  present           127              110
ss, 125 °C  present           120              102
ff, -40 °C  present           179              129
ff, 125 °C  present           150              103
==========  ================  ===============  ==============

The CPU time fell to 0.53 of the earlier bench's at ss, 125 °C. Scaled by that, the 113 to 174
s of the earlier bench in sign-off would come to about 60 to 95 s. The sweep itself sets the
floor, 162 oscillator periods for the nine k at 800 and 1000 MHz with 50 steps a period.
