former: hand-over too slow at slow and cold
===========================================

Fed from the duty trim with the top level's loads, the first-cut former cleared the old
select line after its phase had fallen at ss. In divider.sp at ss, -40 °C, with a 1300 MHz
source and trim code 32 (cases = 1, flow = 1300), the clear margin was -53.0 ps, on the
first rotation after cycles that did not rotate, with a set delay of 241 ps and an overlap
of 114 ps. The set stacks were four nfets high with the token on top. The token's gate is a
dynamic node, and it was pulled from 1.77 to about 1.0 V by the falling stack nodes just when
its drive was needed, so x fell slowly, and the clear waited for it through a 2 um pfet.

Two of the four windows are also much shorter than T/2, because the divide-by-2 places p90
after p0 by the clock's high time, and the duty trim at code 32 does not hold that high time
at T/2 at the slow corner. In the same run p90 rose 477 ps after p0 against 385 ps, which left
258 ps for the hand-overs to lines 1 and 3. The figures below are the least clear margin over
all four lines.

=====  ======================================================  ================
Step   Change                                                  Clear margin
=====  ======================================================  ================
1      phase device on top of each stack, token at the foot;   -9.3 ps
       clear pfet 3 um, select-line nfet 1.5 um; k latch
2      precharged request gate, en pull-ups 2.5 um             -19.4 ps
3      stacks three high, token and en combined per line       19.5 ps
       ahead of the window
4      low-threshold stack nfets; clear pfet 4 um,             41.7 ps
       select-line nfet 2 um
=====  ======================================================  ================

Step 1 also exposed a request-gate failure (see the note on the request gate), so its figure
comes from a run with one wrong period, and step 2 was slower because en then rose late
(1.53 V at the sel edge). In step 3 the enable of line m, the AND of the token of line m-1
and en, settles during the selector cycle before the window, so the rising phase switches a
single device over discharged nodes. The duty trim and divide-by-2 changed between these
runs, so the steps are compared by the set delay and overlap as much as by the margin. After
step 4 the hand-over took 196 ps from the new phase's rise to the old line's fall at 1300
MHz, against the plan's 300 ps.

The ring at band 0 with vctl at vdd is the case that matters (ring run of divider.sp). At ss,
125 °C it ran at 1326 MHz, and the trim let p90 rise 561 ps after p0 against an ideal 377 ps,
which left 212 ps for two of the windows and a clear margin of 15.8 ps. Two more changes
brought it to 33.0 ps in the same run:

=====  ======================================================  ================
Step   Change                                                  Clear margin
=====  ======================================================  ================
5      select-line pfet 3 um, phase devices of the stacks      24.8 ps
       2 um
6      low-threshold select-line nfet, so the clear starts     33.0 ps
       earlier on the rising x
=====  ======================================================  ================

In the final runs the duty trim at code 32 passes no clock from the ring at ss at either
temperature (1311 MHz at 125 °C, 1396 MHz at -40 °C), so those runs give no margin (the
former's section 6). With the first-cut trim at ss, -40 °C and a 1400 MHz source, which that
trim still passes, the clear margin is 40.3 ps with windows of 221 ps. The hand-over takes
about 180 ps at ss at both temperatures. The 30 ps margin of the plan therefore holds wherever
the trim delivers the ring's fastest clock, and it stays open at ss, where the trim at code 32
stops that clock.
