Dtrim: duty trim and clock splitter
===================================

1. Design
---------

The input inverter has a weak pull-up (1.68 um) and a strong pull-down
(3 um), so the trimmed node ``trim`` rises slowly and falls fast. Six pfet
gate loads on ``trim`` have their source and drain tied to t0 to t5. A load
whose line is high has an inverted channel while ``trim`` is below about
0.8 V, so it slows the rise. A load whose line is low adds only overlap
capacitance. The load widths are binary (0.42 um to 13.44 um, L 0.42 um), so
each code step delays the falling edge of clk by about 3 ps and lengthens its
high time.

A second inverter with a long pull-up (0.42 um, L 0.55 um) delays the other
edge by a fixed amount, which centres code 32 on 50 % duty. A third inverter
restores the edge before the splitter. The splitter drives clk through an
always-on pass gate and one inverter, and clkb through two inverters. A weak
cross-coupled pair between clk and clkb aligns their crossings.

The cell holds 24 transistors.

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

3. Results at tt
----------------

benches/dtrim.sp drives osc from a 1 GHz pulse with 60 ps edges through
200 ohm and 5 fF, and loads clk and clkb with 20 fF each. It steps all 64
codes. The high time of clk at the main codes is given below.

==== ============
Code High time, ps
==== ============
0    395.8
16   447.0
31   494.7
32   497.3
33   500.5
48   547.9
63   598.9
==== ============

The figures printed by the testbench follow.

================ ========== ================================================
Figure           Value      Definition
================ ========== ================================================
duty_mid_pct     49.73      clk duty at code 32
trim_step_ps     3.15       (high(48) - high(16)) / 32
trim_range_lo_ps -101.5     high(0) - high(32)
trim_range_hi_ps +101.6     high(63) - high(32)
step_min_ps      2.58       smallest step over all codes
step_max_ps      3.60       largest step over all codes
skew_rise_ps     -0.85      clk rising crossing minus clkb falling, code 32
skew_fall_ps     -1.88      clk falling crossing minus clkb rising, code 32
p_trim_uw        392        power from vdd at 1 GHz, code 32
================ ========== ================================================

The run took 34 s of CPU time. Every step is positive, so the trim is
monotonic at tt.

4. Limits
---------

At a 0.69 ns period (1.45 GHz) clk stops toggling for codes 54 to 63, and
the step grows to about 4.3 ps. The ring reaches that frequency only in band 0
with vctl near the top of the window. The ss and ff corners and the two
temperature ends have not been simulated.
