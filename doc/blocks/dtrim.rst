Dtrim: duty trim and clock splitter
===================================

1. Design
---------

The trim sets the high time of clk by moving gate load between two slow nodes.
``late`` rises through a fixed pull-up (3.6 um) after each rising edge of osc,
and ``early`` rises through a second pull-up (2.95 um) after each falling edge.
Both fall through a strong pull-down (6 um). Each node carries a bank of six
binary-weighted lvt nfets whose drain and source sit on the node and whose gate
is driven from the code, so that the channel adds load only while its gate is
high:

- the bank on ``late`` is loaded where a code bit is low (63 - code units),
- the bank on ``early`` is loaded where a code bit is high (code units).

A code step therefore moves one unit from one edge to the other, and each node
carries at most 63 units, half of what one node would need for the same range.
The centre of the range therefore tracks the two stages at every corner,
without a fixed offset delay. The pull-up of ``early`` is the weaker one
because the receivers, buffers and splitter delay the edge that follows the rise
of osc by about 30 ps more than the other edge at tt.

Every load gate has its own inverter (g0 to g5 for ``late``, h0 to h5 for
``early``), scaled with its bit. The moving node couples charge into the gates
it loads, and with the code lines driven straight through the logic's output
resistance the larger bits recovered more slowly and weighed a few percent more
or less than their binary share, depending on the corner. With an inverter per
gate every gate recovers at the same rate, which keeps the bits binary at every
corner. The loads are lvt so
that their channels stay on through the part of the rise that sets the delay,
also at ss and -40 C.

The input stage and its copy in front of ``early`` have a low trip point. The
ring's duty servo holds osc at half the supply at the operating point, and an
input stage that trips there left the whole chain in its high-gain region, so
the operating point did not converge at ff and -40 C.

Small receivers (0.84/0.84 um) follow each slow node, so that the receiver load
on ``late`` and ``early`` stays small. The splitter drives clk through an
inverter and clkb through an always-on pass gate, with a latch (2/1 um) across
the two paths in front of the 6/3 um drivers. The latch holds the crossings of
clk and clkb together across corners, and the inverter in the clk path (3.6/1.8
um) sets the difference between the I and Q high times at the divide-by-2.
Both drivers see the same load, 29 um of divide-by-2 gate and 8 fF of wire.

The cell holds 64 transistors, 36 of them in the two banks and their gate
inverters.

2. Ports
--------

The ports are listed below in netlist order.

====== ========= ==================================================
Port   Direction Function
====== ========= ==================================================
vdd    supply    1.8 V (vddo domain)
vss    supply    ground
osc    input     ring output
t0-t5  input     trim code, 32 is the centre, t5 is the MSB
clk    output    clock to div2, in phase with osc, high time grows with the code
clkb   output    complement of clk
====== ========= ==================================================

3. Results
----------

benches/dtrim.sp drives the trim from the ring, fed by the bias cell, at a band
near 1 GHz with vctl 0.85 V through 1 kOhm and the loop filter cell. clk and
clkb drive the divide-by-2 with its selector and four buffer inputs, and the
code lines are driven through 1 kOhm. One transient at a 5 ps time step steps
all 64 codes, 2.4 ns each, and reads the high time that the trim adds to that of
the osc pulse which launched the clk pulse. The steps and the ranges below and
above code 32 in the table come from that bench on the schematic, nominal, at
both temperature ends of every corner and at 27 C for tt (dtrim bench,
`signoff sim signoff/atilt_quad.toml dtrim --corner C`, and `--at temp=27` at
tt).

======  =======  ============  ============  ============  ============  ===============
Corner  Temp, C  Step min, ps  Step max, ps  Below 32, ps  Above 32, ps  Code 32 duty, %
======  =======  ============  ============  ============  ============  ===============
tt      -40      1.61          2.16          63.3          61.5          49.42
tt      27       1.60          2.16          59.1          56.3          49.69
tt      125      1.50          1.80          53.0          51.2          49.79
ss      -40      2.5           2.7           83.0          80.5          49.40
ss      125      1.8           2.2           64.6          62.7          49.74
ff      -40      1.28          1.75          51.4          49.5          49.43
ff      125      1.3           1.6           45.5          43.9          50.21
======  =======  ============  ============  ============  ============  ===============

The osc duty in the same runs was 49.50 to 49.84 %, so code 32 sits within
4.2 ps of osc's own high time at every point. The curve is monotonic at every
point. The ring and trim drew 1.49 mW (ss, -40 C) to 2.34 mW (ff, 125 C) from
vddo at code 0.

benches/dtrim_speed.sp sets band 0 with vctl at the supply and steps all 64
codes, 2 ns each, at a 20 ps time step. clk must rise twice within 2.5 periods
of osc at every code. The table below gives the fastest clock and the result
from that bench (schematic).

======  =======  ==========  ==========================
Corner  Temp, C  Clock, MHz  Codes at which clk stops
======  =======  ==========  ==========================
tt      -40      1487        none
tt      125      1384        none
ss      -40      1229        none
ss      125      1146        none
ff      -40      1856        none
ff      125      1693        none
======  =======  ==========  ==========================

The divider bench, whose ring run starts from a supply ramp and drives the
chain through the trim at band 0 with vctl at the supply, counted right at
1304 MHz at ss, 1679 MHz at tt and 2168 MHz at ff (schematic, each corner's own
temperature).

The project's configuration runs the step, monotonic, range and speed rows at
both temperature ends of every corner. A dtrim run took 56 to 63 s of wall time
and a dtrim_speed run 16 to 18 s at ss, with other simulations on the machine.
A dtrim run is held to about 185 ns of simulated time at a 5 ps time step: a
30 ns start of the ring, then 64 codes of 2.4 ns each, the shortest dwell that
keeps the next code away from the pulse being read (see the note on the read
window).

4. Limits
---------

The range at ff and 125 C is 45.5 ps below and 43.9 ps above code 32, against
about 45 ps each way needed for mismatch and the remaining duty. The step at ss
and -40 C is 1.7 times that at ff and 125 C, so more range at ff would take the
step at ss and -40 C past the architecture's 3 ps. The step rows are nominal.
In two mismatch samples of the dtrim bench at ss, -40 C (`--samples 2`,
schematic) the largest step was 3.0 and 3.1 ps, both at the transition from
code 31 to 32, so the step has no margin left for mismatch at that point. A
dtrim run takes longer than the 35 s set aside for it in the CI budget,
because the time step must stay at 5 ps and each code needs its own osc pulse.
