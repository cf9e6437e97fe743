Dtrim: duty trim and clock splitter
===================================

1. Design
---------

The trim lengthens the high time of clk by delaying the edge that follows the
falling edge of osc. That edge passes three nodes on its way to the splitter,
and the six code bits load two of them:

- ``trim`` rises slowly through a weak pull-up (1.68 um) and falls through a
  strong pull-down (3 um). Bits 0 to 3 load it with pfet gates (0.42 to
  3.36 um, L 0.21 um) whose source and drain are tied to t0 to t3, so a load
  whose line is high has an inverted channel during the rise.
- ``skew`` is driven by an inverter with a low threshold (strong nfet). An
  assist pfet from ``skew`` finishes the rise of ``trim`` once ``skew`` falls,
  so that ``trim`` cannot stall near 1 V at the top codes.
- ``split`` rises through a weak pull-up (1.2 um) and falls through a strong
  pull-down (3 um). Bits 4 and 5 load it with pfet gates (3.85 and 7.55 um,
  L 0.32 um).

Spreading the range over two nodes keeps each slow edge short enough for the
ring's fastest clock. Each code step delays the falling edge of clk by about
2 ps at tt. Code 32 is centred by a fixed delay on the other edge, which two
lag inverters between ``skew`` and ``split`` carry (a slow fall, then a slow
rise), because one node slow enough to carry the whole offset failed at
1.45 GHz.

The splitter drives clk through an always-on pass gate and a 6/3 um inverter,
and clkb through a 2.12/0.89 um inverter and a 6/3 um inverter. Both drivers
see the same load, 29 um of divide-by-2 gate and 8 fF of wire. A cross-coupled
pair (1.0/0.5 um) aligns the crossings. The first clkb inverter sets the
balance between the two paths, and so the difference between the I and Q high
times.

The cell holds 29 transistors.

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
clk    output    clock to div2, high time grows with the code
clkb   output    complement of clk
====== ========= ==================================================

3. Results
----------

benches/dtrim.sp drives the trim from the ring, fed by the bias cell, at a
band near 1 GHz with vctl 0.85 V through 1 kOhm and the loop filter cell. clk
and clkb drive the divide-by-2 with its selector and four buffer inputs. One
transient steps all 64 codes, 4 ns each, and reads the high time that the
trim adds to that of osc, averaged over two cycles, so the ring's own drift
drops out. It then sets band 0 with vctl at the supply and checks that clk
rises twice within 2.5 periods at every code. The figures below are from the
schematic, nominal, at each corner's own temperature.

======================================  ======  ======
Figure                                  tt      ss
======================================  ======  ======
ring frequency (MHz)                    918.9   790.5
ring duty at osc (%)                    49.42   55.48
clk duty at code 32 (%)                 50.93   57.27
mean step, codes 0 to 63 (ps)           2.05    2.56
largest step (ps)                       4.90    4.15
smallest step (ps)                      -2.98   0.23
range below code 32 (ps)                -66.0   -79.0
range above code 32 (ps)                62.9    82.4
clk rise minus clkb fall, code 32 (ps)  -1.9    -5.0
clk fall minus clkb rise, code 32 (ps)  -3.4    1.3
ring and trim power (uW)                1172    991
======================================  ======  ======

The dtrim bench was not run at ff with the final lag devices. With lag devices
of 0.48/0.3 um and the earlier ring cell, ff (-40 C, 1026 MHz) gave a mean step
of 1.74 ps, a largest of 6.7 ps and a range of -56.4 to +53.6 ps.

The fastest clock and the codes at which clk stops are given below, from the
same bench at both temperature ends of every corner (band 0, vctl at the
corner's supply).

======  =======  ==========  ==========================================
Corner  Temp, C  Clock, MHz  Codes at which clk stops
======  =======  ==========  ==========================================
tt      -40      1477        none
tt      27       1444        none
tt      125      1378        60 to 63
ss      -40      1207        19 codes, mostly those with t3 low
ss      125      1138        48 and 57 to 63
ff      -40      1876        26 codes (lag 0.48/0.3 um, earlier ring)
ff      125      1714        60 to 63 (lag 0.48/0.3 um, earlier ring)
======  =======  ==========  ==========================================

A run covers one temperature and takes 35 to 45 s of CPU time.

4. Limits
---------

The largest step exceeds the 3 ps of the architecture at every corner, because
the split node's bits track the corner differently from the trim node's bits,
and the range is short of the planned +-90 ps. The clk duty at code 32 moves
from 47.3 % (tt, -40 C) to 57.3 % (ss, 125 C), mostly with the ring's own
duty, which uses most of that range before any mismatch. At the ring's
fastest setting clk stops at some codes at ss, ff and the hot end of tt, so no
code range can be clamped that passes everywhere. These stand as open items,
with the three attempts on the step in the design notes.
