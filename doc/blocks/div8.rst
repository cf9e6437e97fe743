div8: TSPC divide-by-8
======================

1. Design
---------

Three true-single-phase toggle stages form a ripple divider. Each stage is a 9-transistor
TSPC flip-flop whose data input is its own output, so it toggles on every rising edge of its
clock. sel clocks the first stage, q1 the second and q2 the third. Two reset devices per
stage hold the output low and cut its pull-up while rst is high. The cell has 33
transistors.

Because each stage toggles on its clock's rising edge, (fb, q2, q1) counts down. After reset
the first sel rising edge sets all three outputs high, so fb rises on the first sel edge
after reset and then on every eighth. The outputs are dynamic while their stage's clock is
low and are driven while it is high.

2. Ports
--------

The ports are listed below in netlist order.

=============  =========  ======================================================
Port           Direction  Use
=============  =========  ======================================================
vdd, vss       supply     vddd domain
sel            in         selector output
rst            in         high holds q1, q2 and fb low
q1, q2, fb     out        sel/2, sel/4, sel/8
=============  =========  ======================================================

3. Performance
--------------

The divide-by-8 is judged in the divider bench as part of the chain. It counted right in
every run of the bench at tt, ss and ff, each at -40 and 125 °C (schematic, nominal), in
the earlier form of the bench (odd k at 800 MHz, even k at 1000 MHz, and k = 1 to 4 from the
ring at band 0 with vctl at vdd, where sel runs at 652 to 1084 MHz), and in the present form,
which judges every k at both clocks and k = 0 to 4 from the ring, at ss, -40 °C.
Its outputs also load the former's count-000 detector, one 1 um pfet and one 0.42 um nfet
each. The divide-by-8 has not been run alone, so its own top frequency has not been measured.
