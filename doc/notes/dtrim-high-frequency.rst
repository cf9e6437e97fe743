Dtrim: clock lost above 1.4 GHz
===============================

The first duty trim used a 0.84 um pull-up and gate loads of 0.2 um length.
In a single-point version of benches/ring.sp at tt (band 0, vctl 1.25 V,
about 1.43 GHz), clk stopped toggling at code 32. The trimmed node rises
slowly by design, and its rise to the next stage's threshold did not fit into
the half period.

The pull-up and the load lengths were doubled (1.68 um, L 0.42 um) and the
pull-down raised from 2 to 3 um. The step stays near 3 ps, but the untrimmed
part of the rise halves. In benches/dtrim.sp at tt with a 0.69 ns period,
clk now toggles up to code 53 and code 32 gives 49.5 % duty. Codes 54 to 63
still fail at that frequency, which the ring reaches only in band 0 with vctl
near 1.25 V.
