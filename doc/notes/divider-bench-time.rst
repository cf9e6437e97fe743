divider: bench run time
=======================

The divider bench runs at three corners and both temperature ends, and the
break-before-make fault reruns it at the same six points. Its deck now runs two
circuits. The deck as written holds the chain, the 200 ohm clock source and the
ring with its bias and pump, and runs the ring case. The source runs at 800 and
1000 MHz then run on a second circuit made from the same run deck less the ring
case and the control section, so they keep the models, temperature, supply and
cells that sign-off wrote and do not carry the ring, bias and pump. The cut is
made by tools/chaincut.awk, which drops the lines from vdda to rring and the
control section wherever they stand in the run deck and keeps every other
line, so it does not depend on where sign-off places its own lines. It writes
chain.sp only when it has found both ends of each, and a cut that misses leaves
no file, so the run fails on the missing include. The first version cut the
deck with csplit at the first vdda line and after the control section, which
held only while sign-off wrote its header before the deck and its trailer
after it. Both cuts keep the same lines, and the bench gave the same figures at
tt, -40 C (set margin 102.94 ps, clear margin 101.36 ps, 0 errors, divider
bench, schematic).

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

Split of the run
----------------

In the last whole sign-off run the six divider runs took 651 s of wall time,
and their waveform files give each case's share: 19 to 27 s for the ring case,
35 to 65 s for the 800 MHz case and 31 to 52 s for the 1000 MHz case. The
source cases run at their maximum step (9398 time points for the 211 ns of the
800 MHz case at tt, -40 C, at most 25 ps), and their length is the nine
feedback periods that judge k = 0 to 8 once each, after 3 ns of reset and two
periods. No hold in them is longer than its measurement, so the cases were left
as they are.

The break-before-make fault reruns the same deck at the same six points, which
took 1030 s of wall time in that run while more simulations shared the
machine. Under the fault the chain stops after two fb rises at five of the six
points (four at ff, 125 C), and a chain that stops before its fourth rise has
failed divider_count whatever follows, because each period short of four
counts as an error. The deck now reads the fourth fb rise of the 800 MHz run,
leaves out the 1000 MHz run without it, and prints runs without that case
(runs = 5). dividermeas reads only the runs made, fails if the 1000 MHz run was
left out after a low run that counted, and then gives no margins, so the margin
rows read as not measured. A passing chain runs every case as before.

The table gives the bench at tt, -40 C, run side by side with other
simulations sharing the machine (divider bench, schematic).

=====================  ===========  ===============  ===============  ===========
Deck                   CPU time, s  divider_count    set margin, ps   runs
=====================  ===========  ===============  ===============  ===========
clean                  142.6        0                102.94           7
break-before-make      92.9         12 errors        not measured     5
=====================  ===========  ===============  ===============  ===========

In the last sign-off run the fault's 1000 MHz cases took 43 to 71 s of wall
time a point, which the five points that stop early no longer spend.
