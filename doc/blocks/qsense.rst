qsense: quadrature sensor
=========================

1. Design
---------

The sensor compares the I/Q spacing at the far ends of the spines with 90 deg.
An XOR of I and Q is high for the spacing and low for the rest, and an XNOR is
its dual, so the difference of their averages is zero at exactly 90 deg and
grows by about 22 mV a degree. Inverters (1.0/0.5 um) give the complements of
i and q, so every input sees one nfet and one pfet in each gate. The stack
order in each gate is chosen edge by edge, so that the gate delays cancel in
the difference.

Each gate output is averaged by three RC sections of res_high_po and
cap_mim_m3_1: 29 kOhm with 100 fF, 29 kOhm with 60 fF, and 45 kOhm with 40 fF
and the pair's gates. The last node keeps 40 fF of its own, because the pair's
gate charge pulls a lighter node far enough down at the clock edge to slow the
decision. The slow pole is near 11 ns at tt, so a 3 deg step settles to 0.1 deg
within 2 reference cycles and the 1 GHz ripple stays under 0.1 deg.

A StrongARM comparator with a 4 um2 input pair (W 4 um, L 1 um) compares the
two averages on the rising edge of clk and resets while clk is low. An SR
latch holds the decision while clk is low, so iq_late is valid for a whole
reference period. iq_late is high when Q lags I by more than 90 deg, which is
when the XOR average is above the XNOR average.

The cell holds 39 transistors, 6 resistors and 6 capacitors.

2. Ports
--------

The ports are listed below in netlist order.

==========  =========  ==================================================
Port        Direction  Use
==========  =========  ==================================================
vdd, vss    supply     vdda domain
i, q        in         far ends of the I and Q spines
clk         in         comparator clock from the logic (cmp_clk)
iq_late     out        high when Q lags I by more than 90 deg
==========  =========  ==================================================

3. Results
----------

benches/qsense.sp drives i and q at 500 MHz with 50 ps edges through 200 ohm,
with Q displaced from 90 deg by -3, -1, 0, 1 and 3 deg. The comparator is
clocked as the logic clocks it, with one 20 ns pulse every 8 reference cycles,
and decides at 150 ns. Averages are read over the last 2 ns before the clock
edge, as the comparator sees them. A sixth case moves Q by 3 deg as a clock
pulse ends and records when the difference last leaves a band of 0.1 deg
before the next decision, 140 ns later. The figures below are from the
schematic, nominal, at each corner's own temperature.

=============================  ==========  ==========  ==========
Figure                         tt          ss          ff
=============================  ==========  ==========  ==========
gain (mV/deg)                  21.6        21.4        22.3
offset at 90 deg (deg)         0.026       -0.010      0.058
ripple at the decision (deg)   +-0.028     +-0.012     +-0.072
3 deg step to within 0.1 (ns)  37          55          25
power, comparator idle (uW)    82          69          96
=============================  ==========  ==========  ==========

Over 16 mismatch samples at tt in the same bench, the null offset had a sigma
of 0.28 deg and lay between -0.40 and +0.50 deg, the gain between 21.5 and
21.7 mV/deg, and the step settled within 37 to 39 ns. A run takes about 26 s
of CPU time. In the quad bench the sensor makes every trim decision, so its
offset is part of the trimmed spacing error judged there.
