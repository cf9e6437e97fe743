div2: reset lost p90 at ss
==========================

In the quad bench at ss (1.71 V, 125 C), 10 of 16 mismatch samples kept
clk_i high and clk_q low for the whole run, and the trim search ran down to
code 0. A scratch copy of the bench that saved the inner nodes (sample 2)
showed clk and clkb toggling rail to rail from 5.5 ns on, while p0 stayed
between 1.20 and 1.62 V and p90 between 0.04 and 0.45 V for 85 clock cycles.
Holding div_rst until 12 ns, with the clock running for six cycles in reset,
did not help. In reset the master's pull-up and pull-down are cut, so p90 is
held high only by the 0.42/0.3 um keeper, and each clkb edge shares its charge
with the frozen stack's wide internal nodes through the 1.5 um data nfet. The
keeper lost, p90 never rose, and the slave never wrote p0 low.

A 1.0 um pfet on rstb now drives p90 high in reset. The same sample then
divided from the first cycles after reset (42 rises of p0 in 85 ns). The
bench still holds div_rst until 12 ns, as the logic holds it until the ring
runs.
