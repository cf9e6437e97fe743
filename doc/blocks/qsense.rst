qsense: quadrature sensor
=========================

1. Design
---------

The sensor compares the I/Q spacing at the far ends of the spines with 90 deg.
An XOR of I and Q is high for the spacing and low for the rest, and an XNOR is
its dual, so the difference of their averages is zero at exactly 90 deg and
grows by about 23 mV a degree. Inverters (1.0/0.5 um) give the complements of
i and q, so every input sees one nfet and one pfet in each gate. The stack
order in each gate is chosen edge by edge, so that the gate delays cancel in
the difference.

Each gate output is averaged by two RC sections of res_high_po and
cap_mim_m3_1: 24 kOhm with 400 fF, then 100 kOhm with 100 fF and the pair's
gates. The second section loads the first lightly, so the slow pole is near
23 ns and a 3 deg step settles to 0.1 deg within 8 reference cycles.

A StrongARM comparator with a 4 um2 input pair (W 4 um, L 1 um) compares the
two averages on the rising edge of clk and resets while clk is low. An SR
latch holds the decision while clk is low, so iq_late is valid for a whole
reference period. iq_late is high when Q lags I by more than 90 deg, which is
when the XOR average is above the XNOR average.

The cell holds 39 transistors, 4 resistors and 4 capacitors.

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
with Q displaced from 90 deg by -3, -1, 0, 1 and 3 deg, and clocks the
comparator at 50 MHz. Averages are read over the last 2 ns before a clock
edge, as the comparator sees them. A sixth case steps Q by 3 deg and records
when the difference last leaves a band of 0.1 deg. The figures below are from
the schematic at tt, nominal.

===========================  ===========
Figure                       tt
===========================  ===========
gain                         22.9 mV/deg
offset at 90 deg             -0.014 deg
ripple at the decision       +-0.017 deg
3 deg step to within 0.1     79 ns
power                        88 uW
===========================  ===========

A run takes about 81 s of CPU time. Over 16 mismatch samples at tt the null
offset had a sigma of 0.40 deg and a worst case of 0.78 deg. In the quad bench
the sensor makes every trim decision, so its offset is part of the trimmed
spacing error judged there.
