div2: static master-slave divide-by-2
=====================================

1. Design
---------

Two latches in a loop divide clk by two and give four phases half an oscillator period
apart. Each latch is a pair of clocked inverters that share one clock pfet and one clock
nfet, with a weak cross-coupled keeper (0.42/0.3 um) for static hold. Both nodes of a latch
are driven at the same instant, one up and one down, so a phase and its complement switch
together. The phases are taken directly from the latch nodes, which carry equal loads.

- Master, open while clk is low: p90 follows p0 and p270 follows p180.
- Slave, open while clk is high: p0 follows p270 and p180 follows p90.

p0 therefore rises on a clk rising edge, p90 on the next falling edge, and the p0 to p90
spacing is clk's high time.

The master's clock devices sit in series with its reset devices. The slave carries the same
stack with an always-on pfet and nfet in place of the reset devices, so both latches have
equal delays and clk and clkb each see 24 um of pfet gate and 5 um of nfet gate. The data
nfets are 1.5 um, because a narrower one loses too much of its contest with the keeper at ss
and 125 C and the phase's fall then moves with the corner.

The cell has 32 transistors: 12 in each latch (including the master's two reset devices and
the slave's two always-on devices), a reset nfet on p270, a reset pfet on p90 and a chain
of three reset inverters.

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
nfet on the inverted rst cuts its pull-down, p270 is pulled low and a reset pfet drives p90
high. The keeper alone lost p90 to charge sharing with the frozen stack at ss. The slave keeps running and writes p0 low and p180 high. Every latch input therefore
stays complementary in reset, which matters because a latch with shared clock devices whose
two inputs are equal drives both outputs alike and can stay there. The reset state is p0 =
0, p90 = 1, p180 = 1, p270 = 0, and the former's reset relies on it. After rst falls, p90
falls on the next clk falling edge and p0 rises on the clk rising edge after that.

rst runs through three inverters (rstb, rstd, rstdb). The reset pfet on p90 is driven by
rstb and the reset nfet on p270 by rstd, while the master's series pfet is driven by rstd
and its series nfet by rstdb. Each reset device therefore lets go before the half of the
master that writes against it opens. A master that opened while a reset device still held
one of its nodes would leave p90 and p270 equal, and the two latches would then pass that
equal pair back and forth without dividing.

4. Results
----------

benches/div2.sp drives the duty trim at code 32 from a 1 GHz source with 60 ps edges
through 200 ohm, and the trim drives the divide-by-2. The phases carry the selector, the
former and the counter at k = 8, four output buffers with the I and Q spines, and the wire
loads of the top level. High times are averaged over four output periods after 10 ns, at
half the supply, with a 5 ps time step. The figures below are from the schematic, nominal,
at each corner's own temperature (div2 bench at tt, ss and ff, no samples). Power is the vddd domain, which also feeds the selector,
former and counter.

===============================  ======  ======  ======
Figure                           tt      ss      ff
===============================  ======  ======  ======
p0 rise delay from clk (ps)      85.1    92.7    70.2
p0 fall delay from clk (ps)      73.0    100.4   52.9
p0 high time (ps)                987.4   1007.9  982.0
p90 high time (ps)               986.8   1009.0  979.9
I minus Q high time (ps)         0.53    -1.07   2.12
p0 duty (%)                      49.37   50.40   49.10
p90 duty (%)                     49.34   50.45   48.99
clk rise minus clkb fall (ps)    3.39    -1.44   6.63
clk fall minus clkb rise (ps)    -1.80   0.41    -3.30
vddd power (uW)                  559     498     617
===============================  ======  ======  ======

The I and Q high times differ by no more than 2.12 ps, within the 3 ps of the project's
row div2_iq_high. Their difference follows the sum of the two crossing skews of clk and
clkb, which the latch in the duty trim's splitter holds within about 3 ps over the corners.
A run takes 11 to 19 s of CPU time.

The bench's start case (start = 1, row div2_start) runs the clock at 1800, 1400 and
2300 MHz at tt, ss and ff, above the ring's fastest start at each corner, and releases the
reset eight times, each an eighth of a clock period later. Every release must be followed
by two output periods in which p0 and p90 swing past 10 and 90 % of the supply. The count
of periods that do not is 0 at tt, ss and ff (schematic, nominal), and the three runs
take about 65 s of CPU time together. At ss the same case with the clock at 2200 MHz still fails after one
release of eight.

The phase duty follows temperature more than process, as the same bench at the other
temperature ends shows (schematic).

======  =======  ============  ============  ===================
Corner  Temp, C  p0 duty (%)   p90 duty (%)  I minus Q high (ps)
======  =======  ============  ============  ===================
tt      -40      48.76         48.73         0.58
tt      125      50.28         50.24         0.74
ss      -40      48.45         48.49         -0.71
ff      125      50.49         50.35         2.83
======  =======  ============  ============  ===================
