div2: static master-slave divide-by-2
=====================================

1. Design
---------

Two latches in a loop divide clk by two and give four phases half an oscillator period
apart. Each latch is a pair of clocked inverters that share one clock pfet and one clock
nfet, with a weak cross-coupled keeper (0.42/0.3 um) for static hold. Both nodes of a latch
are driven at the same instant, one up and one down, so a phase and its complement switch
together and each phase rises and falls with the same delay. The phases are taken directly
from the latch nodes, which carry equal loads.

- Master, open while clk is low: p90 follows p0 and p270 follows p180.
- Slave, open while clk is high: p0 follows p270 and p180 follows p90.

p0 therefore rises on a clk rising edge, p90 on the next falling edge, and the p0 to p90
spacing is clk's high time. The cell has 25 transistors: 11 in the slave, 11 in the master
(including its two reset devices), a reset nfet on p270 and a two-transistor reset inverter.

2. Ports
--------

The ports are listed below in netlist order.

=======================  =========  ============================================
Port                     Direction  Use
=======================  =========  ============================================
vdd, vss                 supply     vddd domain
clk, clkb                in         complementary clocks from the duty trim
rst                      in         high holds p0 low
p0, p90, p180, p270      out        phases, each loaded alike
=======================  =========  ============================================

3. Reset
--------

A divide-by-2 with a running clock has no reset state that both latches agree with, so the
master is frozen. While rst is high a series pfet cuts the master's pull-up and a series
nfet on the inverted rst cuts its pull-down, p270 is pulled low and the keeper sets p90
high. The slave keeps running and writes p0 low and p180 high. Every latch input therefore
stays complementary in reset, which matters because a latch with shared clock devices whose
two inputs are equal drives both outputs alike and can stay there. The reset state is p0 =
0, p90 = 1, p180 = 1, p270 = 0, and the former's reset relies on it. After rst falls, p90
falls on the next clk falling edge and p0 rises on the clk rising edge after that.

The master's series pfet pair (16 um each) and nfet pair (5 um each) are sized against the
slave's single clock devices (6 um and 2 um) so that the two latches have equal delays.

4. Performance at tt
--------------------

The figures below come from div2.sp at tt, with each phase loaded by a buffer input replica,
a selector input inverter (no line selected), the former's gate load and 3 fF of wire.
Delays are from the clock edge at 0.9 V to the phase at 0.9 V. Power is the div2 supply
only, loads included.

===========================  =======  ========  ========  ========
Figure                       800 MHz  1000 MHz  1300 MHz  2000 MHz
===========================  =======  ========  ========  ========
p0 rise delay (ps)           82.3     81.5      79.3      73.3
p0 fall delay (ps)           80.9     80.7      81.0      80.0
p0 high minus p90 high (ps)  0.2      0.0       -1.2      -5.6
p0 duty cycle (%)            49.94    49.96     50.11     50.67
supply power (uW)            207      255       322       454
===========================  =======  ========  ========  ========

The divider still divides at 2000 MHz, but its nodes no longer settle within half a clock
period there and the high times drift apart.

In the whole divider chain (divider.sp, tt, 800 to 1300 MHz, k from 0 to 8) the p0 and p90
high times differ by up to 1.9 ps, because the load that the selector and the former put on
a phase depends on which line is selected.
