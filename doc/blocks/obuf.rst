obuf: output buffer into the clock spine
========================================

1. Design
---------

Four inverters drive 200 fF of clock spine, so the output has the polarity of
its phase. The sizes are listed below, all at the kit's minimum length except
stage 3.

=====  ===============  ===============  =====  ========================================
Stage  pfet W, um       nfet W, um       L, um  Purpose
=====  ===============  ===============  =====  ========================================
1      3.3              1.26             0.15   matching, light phase load
2      3.6              5.0              0.15   n-heavy, sets the added high time
3      6.6              2.4              0.3    drive of 3.3/1.2 um, four times the area
4      36, 4 fingers    10.6, 2 fingers  0.15   equal spine edges, p/n near 3.4
=====  ===============  ===============  =====  ========================================

The first stage is sized for matching rather than for a light phase load,
because a small first stage with a slow edge turns threshold mismatch in the
later stages into duty error. The third stage keeps the drive of a 3.3/1.2 um
stage, so that it stays slow against the output stage, but its longer channel
gives it four times the area and cuts its threshold mismatch.

The high time a chain of inverters adds is the sum of the odd stages' rise
minus fall delays and the even stages' fall minus rise delays. When the nfets
weaken relative to the pfets, as they do from ff (-40 C) to ss (125 C), a
chain whose even stages carry most of the delay lengthens the high time. The
n-heavy second stage and the slow third stage move that balance, so the high
time the buffer adds falls from ff to ss, against the divide-by-2 phases,
whose high time rises from ff to ss (section 3).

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
are from the schematic, nominal, at each corner's own temperature (obuf bench,
`signoff sim signoff/atilt_quad.toml obuf --corner C`, tt at 27 C, ss at
125 C, ff at -40 C). The added high time is the fall delay less the rise delay
from the phase to the spine end.

================================  ======  ======  ======
Figure                            tt      ss      ff
================================  ======  ======  ======
rise at the spine end (ps)        76.9    93.0    63.1
fall at the spine end (ps)        84.2    102.6   69.5
delay, phase to spine end (ps)    326.0   400.4   256.9
added high time (ps)              +10.2   -11.5   +4.6
p0 high time at the input (ps)    979.4   1003.3  971.2
p0 duty at the buffer input (%)   48.97   50.17   48.56
I duty at the spine end (%)       49.37   49.50   48.74
Q duty at the spine end (%)       49.42   49.48   48.87
four buffers at 500 MHz (mW)      1.61    1.50    1.78
================================  ======  ======  ======

From ff to ss the phase's high time rises by 32.1 ps while the buffer's added
high time falls by 16.1 ps, so the spine-end duty spreads over 0.76 % against
1.61 % at the buffer input.

Over 16 mismatch samples at tt in the same bench (`--samples 16`, schematic),
the spine-end duty averaged 49.35 % on I and 49.44 % on Q, with a sigma of
0.22 and 0.16 % and a worst sample of 48.92 %, while the p0 duty at the buffer
input spread by 0.05 % sigma. The added high time on I was 9.8 ps on average
with a sigma of 4.0 ps. A nominal run took 8 to 10 s of CPU time.

4. Limits
---------

The output duty row of the specification is judged in the quad bench, with
mismatch, at the spine ends, and the note obuf-corner-duty records how the
corner spread was traded against the divide-by-2.

Four buffers draw 1.61 mW at tt and 500 MHz (section 3) against the 1.3 mW of
the power plan, 0.50 mW of it in the two dummies. An earlier cell with a
smaller output stage (18/5.4 um) met the plan, but in the obuf bench it slowed
the spine edges to 107 ps and widened the buffer's own duty shift over corners
(see the note obuf-corner-duty), so the output stage stays at full size. A
dummy that holds only the first two stages would present the same input load
at a fraction of the power, but it needs a cell of its own at the top level
and has not been built.
