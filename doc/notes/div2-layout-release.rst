div2: release flop too slow on its extraction
=============================================

The extracted divide-by-2 fails its start case: after each of eight reset
releases at the ring's fastest clock (div2.sp, start = 1), p0 or p90 misses
a full swing in 14, 15 and 16 output periods at tt, ss and ff, against none
on the schematic. Its I and Q high times still match (0.63, 2.98 and 1.28 ps
at tt, ss and ff against 0.27, 2.08 and 1.94 ps on the schematic, limit 3).

The release flop resolves within a clock phase on the schematic with little
to spare. Extracted, rsync to rstd takes 270 to 350 ps at tt against about
170 ps, and the first latch sometimes loses a whole cycle. The flop's nets
carry 4.2 to 11.7 fF of wiring (ra 4.9, rab 4.2, rsync 4.8, rstdb 8.5, rstd
11.7 and rstb 8.9 fF). Scaling that wiring in the netlist, ss passes only at
about a fifth of it, so a shorter drawing alone cannot mend it.

The flop is to be made faster in the schematic: its clocked nfets are
0.5 um against keepers of 0.42/0.3 um, and rstd and rstdb drive 32 um of
freeze gate. The attempts below resized only the flop, first in the
extracted netlist and then drawn. Start failures are given at tt, ss and ff
(div2.sp, start = 1, extracted).

=====  ===========================================================  ==========
Step   Change                                                       Failures
=====  ===========================================================  ==========
0      as drawn                                                     14/15/16
1      clocked stacks 1.0 um, rab inverter 2 um, rstdb driver       0/0/2
       4/1 um, rstd driver 2/6 um
2      as 1 with the stacks at 1.5 um                               0/0/2
3      set pfets 2 um, reset inverter 2/1 um, stacks 1.0 um,        0/0/0
       rstdb driver 4/2 um, rstd driver 6/4 um, flop keepers L = 1
4      as 3 with the flop keepers as drawn                          0/0/0
5      as 4 with the stacks at 0.5 um                               4/10/8
6      stacks 1.5 um, rstdb driver 6/2 um, rstd driver 4/6 um,      0/0/0
       set pfets 2 um, reset and rab inverters 2/1 um
=====  ===========================================================  ==========

At ff the set pfets of 1 um barely overcame the 0.42/0.3 um keepers, so rsync
sat near 0.65 V and in some resets rstd never rose. Step 6, drawn, starts
cleanly at every corner with rstd falling 60 to 110 ps before the clock's
falling edge, and reads 0.12, 2.37 and 1.72 ps of I and Q high-time difference
at tt, ss and ff (wiring 319.6 fF). It was not taken into the design, for two
reasons. In the models configuration with the drawn divide-by-2, div2_iq_high
at the spine ends read 3.19 ps at ss against 3 (3.79 ps with the cell as
drawn). On the schematic, the divider bench's ring run at ff, -40 C read one
overspeed error, because the flop released one clock period earlier and moved
the ratio write from k = 3 to 4 to another point of the count. The schematic
as it stands reads the same error when that write lands 0.46 to 0.48 ns later,
so the hazard is the former's k latch, which is transparent over a whole
selector cycle, and it stands in the pending list on its own. Until both are
mended the models configuration simulates the schematic divide-by-2, and the
start row stands in the pending list.
