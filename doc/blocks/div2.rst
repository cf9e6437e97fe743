div2: C2MOS master-slave divide-by-2
====================================

1. Design
---------

Two latches in a loop divide clk by two and give four phases half an oscillator period
apart. Each latch is a pair of C2MOS clocked inverters with a weak cross-coupled keeper
(0.42/0.3 um) for static hold. Each clocked inverter has its own clock pfet and clock nfet
next to its output and its data pfet and data nfet towards the rails. A node that floats
while a latch is opaque therefore sits behind an off clock device and never shares charge
with a held phase. Both outputs of a latch are driven at the same instant, one up and one
down, so a phase and its complement switch together.

- Master, open while clk is low: p90 follows p180 inverted and p270 follows p0 inverted.
- Slave, open while clk is high: p0 follows p90 inverted and p180 follows p270 inverted.

p0 changes on clk rising edges and p90 on clk falling edges, so the p0 to p90 spacing is
clk's high time.

The master's data devices reach the rails through a freeze pfet and a freeze nfet that cut
it off in reset. The slave carries the same devices always on, so both latches have equal
delays. Each of clk and clkb sees two 10 um clock pfets, two 4 um clock nfets and one
device pair of the release flop, 29.5 um of gate in all. Every phase drives one data pfet
and one data nfet of the other latch and carries the drains of one reset pfet and one reset
nfet, so the four phases are loaded alike. The cell has 58 transistors.

The device sizes and their reasons are listed below.

=====================  ===========  ==========================================================
Devices                W/L (um)     Reason
=====================  ===========  ==========================================================
clock pfet, each       10/0.15      with the clock nfet, the clk load the duty trim drives
clock nfet, each       4/0.15       with the clock pfet, the clk load the duty trim drives
data pfet, each        10/0.15      rise at ss through three pfets in series, matching
data nfet, each        3/0.15       wins against the keeper at ss, matching
freeze pfet            32/0.15      keeps the three-pfet rise fast at ss
freeze nfet            8/0.15       beside the data nfets
keeper, each           0.42/0.3     static hold only
=====================  ===========  ==========================================================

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
master is frozen. While rst is high the freeze devices are off, a 1 um pfet holds p90 high
and a 1 um nfet holds p270 low. The slave keeps running and writes p0 low and p180 high, and
two more 1 um devices hold them there, so every phase has a single value in the operating
point. The reset state is p0 = 0, p90 = 1, p180 = 1, p270 = 0, and the former's reset relies
on it.

The reset is asserted at once but released through a flop on clk rising. Its first latch
samples the inverted rst while clk is low and its second passes it on while clk is high,
and each latch has a pfet that sets it as soon as rst rises. The flop's output can
therefore fall only at the start of a clk-high phase, and two inverters then open the
freeze devices and release the reset devices within that phase, while the master is
opaque. The master opens on the next clk falling edge, where p90 falls, and p0 rises on the
clk rising edge after that. A master that opened part way through a transparent phase
could leave p90 and p270 equal, and the two latches would then pass that equal pair back
and forth without dividing.

4. Results
----------

The div2 bench drives the duty trim at code 32 from a 1 GHz source with 60 ps edges through
200 ohm, and the trim drives the divide-by-2. The phases carry the selector, the former and
the counter at k = 8, four output buffers with the I and Q spines (200 fF in two RC
sections), and the wire loads of the top level. The I and Q high times are read at the
spine ends in each of the 10 output periods before the last, and the worst difference is
judged. The figures at the cell are averages over four output periods from 8 ns, at half
the supply, with a 5 ps time step. The held levels are the extremes of p0 and p90 in the
later part of each opaque half period. Power is the divide-by-2's own supply. The figures
below are from the schematic, nominal, at each corner's own temperature (div2 bench at tt,
ss and ff, no samples).

==================================  ======  ======  ======
Figure                              tt      ss      ff
==================================  ======  ======  ======
p0 rise delay from clk (ps)         88.3    107.7   69.4
p0 fall delay from clk (ps)         76.1    105.5   53.7
p0 high time (ps)                   988.1   998.4   984.5
p90 high time (ps)                  987.4   999.6   982.4
p0 duty (%)                         49.41   49.92   49.22
I duty at the spine end (%)         50.10   49.44   49.62
Q duty at the spine end (%)         50.09   49.54   49.53
I minus Q high time, mean (ps)      0.18    -1.99   1.82
I minus Q high time, worst (ps)     1.31    3.44    2.49
highest held-low level (V)          0.009   0.004   0.012
lowest held-high level (V)          1.85    1.77    1.93
highest held-high level (V)         1.94    1.84    2.04
clk rise minus clkb fall (ps)       -4.04   -9.91   0.02
clk fall minus clkb rise (ps)       5.79    9.34    3.35
power (uW)                          363     341     390
==================================  ======  ======  ======

The worst I minus Q high time meets the 3 ps of row div2_iq_high at tt and ff and misses
it at ss. At ss the ten periods repeat a five-period pattern that the former's phase loads
cause as the selection moves, on top of a static -1.30 ps that the same run reads at k = 0.
The held-high peaks above the supply are clock feedthrough as a latch closes.

The bench's start case (start = 1, row div2_start) runs the clock at 1800, 1400 and
2300 MHz at tt, ss and ff, above the ring's fastest start at each corner, and releases the
reset eight times, each an eighth of a clock period later. Every release must be followed
by two output periods in which p0 and p90 swing past 10 and 90 % of the supply. The count
of periods that do not is 0 at tt, ss and ff at -40 and 125 C (schematic, nominal).

At ss the bench's three runs (k = 8 at 125 C, start at -40 and 125 C) took 68 s of wall
time together, 18 to 48 s each, while other simulations shared the machine.

5. Layout
---------

The divide-by-2 is drawn in Magic by ``layout/div2.tcl`` from the kit's devices, in three
row pairs joined by m4 risers: the release flop at the bottom, the master (p90, p270) above
it and the slave (p0, p180) on top. The slave is the master with every net moved on by one
phase, and each latch's right half is the mirror of its left, so p0 and p90 see the same
wires. Internal latch nodes are joined by m1 jumpers and m2 bridges inside the rows, the
four phases leave on tracks and risers of equal length, and clk and clkb are wired to equal
length (note on the divide-by-2's clock balance). The schematic's two-finger devices are
drawn as parallel single fingers of 5 and 8 µm, and LVS merges them. The drawn cell and its
extraction are given below (``signoff run signoff/div2.toml``).

=============================  ==============
Figure                         Value
=============================  ==============
area                           2423.3 µm²
wiring capacitance             312.46 fF
clk, clkb                      21.14, 20.20 fF
p0, p90                        21.15, 20.99 fF
p180, p270                     19.56, 19.67 fF
=============================  ==============

On its extraction the I and Q high times still match within the 3 ps of the cell's row, but
the cell does not start at the ring's fastest clock, because the release flop's wiring
delays rstd past a clock phase (note on the divide-by-2's release flop). The figures are
from ``signoff run signoff/div2.toml`` and the same bench with ``--schematic``.

=================================================  ========  ========  ========
Figure (div2 bench)                                tt        ss        ff
=================================================  ========  ========  ========
I minus Q high time at p0, p90, worst, extracted   0.63      2.98      1.28
I minus Q high time at p0, p90, worst, schematic   0.27      2.08      1.94
start failures, extracted                          14        15        16
start failures, schematic                          0         0         0
=================================================  ========  ========  ========
