obuf: output buffer into the clock spine
========================================

1. Design
---------

Four inverters in a taper drive 200 fF of clock spine, so the output has the
polarity of its phase. The first stage (3.3/1.26 um) is sized for delay
matching rather than for a light phase load, because a small first stage with
a slow edge turned threshold mismatch in the later stages into duty error.
Stages 2 and 3 (6.3/2.2 um and 14/5.4 um) have unequal p/n ratios, which
lengthen the high time by about 11 ps at tt and so cancel most of the short
high time of the divide-by-2 phases. The output stage (36/10.6 um, p/n near
3.4) gives equal rise and fall at the far end of the spine.

The p180 and p270 phases drive the same cell into a 20 fF stub, so the
divide-by-2 sees four equal loads. The cell holds 8 transistors.

2. Ports
--------

The ports are listed below in netlist order.

========  =========  ==================================================
Port      Direction  Use
========  =========  ==================================================
vdd, vss  supply     vddb domain
in        in         divide-by-2 phase
out       out        spine, 200 fF in two sections of 25 ohm and 100 fF
========  =========  ==================================================

3. Results
----------

benches/obuf.sp drives the divide-by-2 from 1 GHz clocks through 200 ohm, with
its selector, former and counter running at k = 8. The I and Q buffers drive
the spines into the sensor's inputs and the two dummies drive 20 fF. Edges are
read at the far end of the I spine between 20 % and 80 % of the supply, and
duty at half the supply, over four output periods after 20 ns. The figures
below are from the schematic, nominal (no mismatch), at each corner's own
temperature.

================================  ======  ======  ======
Figure                            tt      ss      ff
================================  ======  ======  ======
rise at the spine end (ps)        60.6    69.3    51.6
fall at the spine end (ps)        61.4    78.4    47.9
delay, phase to spine end (ps)    211.4   263.0   165.0
rise minus fall delay (ps)        -10.8   -16.5   -7.9
p0 duty at the buffer input (%)   48.94   50.10   48.55
I duty at the spine end (%)       49.40   50.86   48.91
Q duty at the spine end (%)       49.48   50.84   49.00
four buffers at 500 MHz (mW)      1.66    1.53    1.82
================================  ======  ======  ======

A run takes about 5 s of CPU time. Over 16 mismatch samples at ss, before the
first stage was enlarged, the buffer moved the duty by -0.53 % on average
with a spread of 0.6 %. The duty row of the specification is judged in the
quad bench, with mismatch, at the spine ends.

4. Limits
---------

Four buffers draw 1.66 mW at tt and 500 MHz against the 1.3 mW of the power
plan. About 0.58 mW of that is in the two dummies, whose output stages load
themselves. A dummy that holds only the first two stages would present the
same input load at a fraction of the power, but it needs a cell of its own at
the top level and has not been built.
