divider: bench run time
=======================

The divider bench runs at three corners and both temperature ends, and the
break-before-make fault reruns it at the same six points. Its deck now runs two
circuits. The deck as written holds the chain, the 200 ohm clock source and the
ring with its bias and pump, and runs the ring case. The source runs at 800 and
1000 MHz then run on a second circuit made from the same run deck less the ring
case and the control section, cut out with csplit, so they keep the models,
temperature, supply and cells that sign-off wrote and do not carry the ring,
bias and pump. A cut that fails leaves no part file, and the run fails on the
missing include.

The clock source is a smooth square wave (tanh of a sine) whose edges take
48 ps from 10 to 90 %, as the 60 ps ramp of the former pulse source did. The
pulse source set four breakpoints a period. The ring case ends a little after
the slowest ring of each corner closes its fifth period (fring 1350, 1550 and
1900 MHz at ss, tt and ff). The step rules, reset holds and k sweep are
unchanged, and every k is judged at 800 and 1000 MHz and k = 0 to 4 from the
ring at both temperature ends.

The table gives single divider bench runs by signoff sim (schematic, nominal),
with other simulations sharing the machine, so CPU times are a little high.

==============  ==========  ===========  ==============  ===============
Corner          Deck        CPU time, s  Set margin, ps  Clear margin, ps
==============  ==========  ===========  ==============  ===============
ss, -40 C       former      165          133.02          122.71
ss, -40 C       present     about 93     133.13          123.48
tt, 125 C       former      152          128.29          109.67
tt, 125 C       present     about 103    127.71          110.13
ff, -40 C       present     162          78.91           79.85
==============  ==========  ===========  ==============  ===============

The present ss and tt times are half of one signoff sim call over both
temperatures (185 and 207 s). The ff run predates the per-corner fring. Every
run met divider_count and divider_overspeed with 0 errors. The source runs'
own clear margins moved by up to 7 ps (ss, -40 C, 800 MHz, 376.7 to 369.7 ps)
with the edge shape, and the least margins come from the ring case. The cut
is about 0.6 to 0.7 of the former CPU time a run, short of 0.6 at tt.

Under the break-before-make fault the div2 rows pass at tt (div2_iq_high
0.16 ps, div2_start 0 at -40 and 125 C) and div2_iq_high passes at ss
(2.08 ps), so the fault stays on divider_count. At ss, -40 C the div2 start
case did not finish in 5 minutes under the fault. The former deck under the
fault took 144 s at ss, -40 C and failed divider_count with 18 errors.
