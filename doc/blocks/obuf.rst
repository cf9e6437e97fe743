obuf: output buffer into the clock spine
========================================

1. Design
---------

Four inverters drive 200 fF of clock spine, so the output has the polarity of
its phase. The first stage (3.3/1.26 um) is sized for matching rather than for
a light phase load, because a small first stage with a slow edge turns
threshold mismatch in the later stages into duty error. The second stage
(5.8/2.2 um) sets the centre of the added high time. The third stage
(3.3/1.2 um) is small on purpose and drives the output stage with a fan-out
near 10. The output stage (36/10.6 um, p/n near 3.4) gives equal rise and fall
at the far end of the spine.

The high time a chain of inverters adds is the sum of the odd stages' rise
minus fall delays and the even stages' fall minus rise delays. When the nfets
weaken relative to the pfets, as they do from ff (-40 C) to ss (125 C), a
chain whose even stages carry most of the delay lengthens the high time. The
output stage carries the most delay, so the slow third stage balances it. The
buffer then adds 14 ps of high time at ff and 6 ps at ss, which works against
the divide-by-2 phases, whose high time rises by about 32 ps from ff to ss.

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
duty at half the supply over one output period after 20 ns. The figures below
are from the schematic, nominal, at each corner's own temperature.

================================  ======  ======  ======
Figure                            tt      ss      ff
================================  ======  ======  ======
rise at the spine end (ps)        81.7    101.7   68.8
fall at the spine end (ps)        83.5    103.1   70.3
delay, phase to spine end (ps)    294.2   366.7   231.5
rise minus fall delay (ps)        -18.3   -6.4    -15.6
p0 duty at the buffer input (%)   48.97   50.16   48.56
I duty at the spine end (%)       49.83   50.40   49.25
Q duty at the spine end (%)       49.83   50.37   49.43
four buffers at 500 MHz (mW)      1.48    1.38    1.63
================================  ======  ======  ======

Over 16 mismatch samples at tt in the same bench, the spine-end duty was
49.77 % on I and 49.87 % on Q on average, with a sigma of 0.21 and 0.23 % and a
worst sample of 49.22 %, while the p0 duty at the buffer input spread by
0.05 %. A run takes about 8 s of CPU time. The duty row of the specification is
judged in the quad bench, with mismatch, at the spine ends.

4. Limits
---------

In the quad bench over 16 samples the output duty error was 0.99 % at tt and
1.74 % at ss against the specification's 1.5 %. The chain runs about 0.5 %
above this bench, so the added high time must come down by about 10 ps, which
has not been done yet (see the note obuf-corner-duty).

Four buffers draw 1.48 mW at tt and 500 MHz against the 1.3 mW of the power
plan. The output stage was kept at its full size, because a smaller one
(18/5.4 um, 1.29 mW) slowed the spine edges to 107 ps and widened the buffer's
own duty shift to 2 ps at ff and 20 ps at ss, the wrong way. About 0.44 mW is
in the two dummies. A dummy that holds only the first two stages would present
the same input load at a fraction of the power, but it needs a cell of its own
at the top level and has not been built.
