div2: no start from reset at the ring's fastest clock
=====================================================

At clocks near the ring's top the divide-by-2 could leave reset in a state that
never divides. In a scratch copy of the div2 bench at ss (1.71 V, 125 C, nominal,
schematic) with the clock at 2200 MHz and the reset released at 3.15 ns, p0 and
p180 stayed equal between 0.03 and 0.33 V and p90 and p270 equal between 1.3
and 1.6 V for the whole run. Each latch then copies an equal pair into an equal
pair, and the weak keepers cannot separate the two nodes within a half period.

The state was entered during the release. The master's pull-up pfet sat on rst
and opened as soon as rst fell below about 1 V, while the reset pfet on p90 and
the master's pull-down nfet sat on rstb, one slow inverter later. In the first
clk-low phase the master therefore wrote p270 high while the reset pfet still
held p90 high, so both master outputs ended high. A release in the other order
would end with both low in the same way.

The reset now runs through a chain of three inverters (rstb, rstd, rstdb). The
reset pfet on p90 sits on rstb and the reset nfet on p270 on rstd, and the
master's pull-up opens on rstd and its pull-down on rstdb. Each reset device
therefore lets go before the half of the master that writes against it opens,
and a partly opened master only writes one node the right way, which its
keeper completes. Clock loads and the figures of the div2 bench are unchanged.

The case start = 1 of the div2 bench (row div2_start) releases the reset eight
times, each an eighth of a clock period later, at 1800, 1400 and 2300 MHz at
tt, ss and ff, and counts the output periods without a full swing of p0 or
p90. It reads 0 at tt, ss and ff before and after the change. The same case at
ss with the clock at 2000 and 2200 MHz read 2 before and still reads 2 after,
with one release of eight failing at 2200 MHz, so the hazard is narrowed but
not removed above about 2 GHz at ss.

The chain has a cost at ff. In the divider bench's ring case (band 0, vctl at
vdd, 2168 MHz) the first feedback period after reset came out 1.07 oscillator
periods short, after a first p0 period of 0.736 ns against 0.922 ns, so the
bench reads one overspeed error, where the earlier cell read 0 (divider bench,
ff, schematic). Against the earlier cell the chain delays the first p0 rise by
188 ps, the first sel rise by 278 ps and the first fb edge by 484 ps, and every
later fb edge falls within 1 ps of the earlier cell's, so only the period that
starts at the first fb edge is short. The earlier cell was tried again in a
whole sign-off run: its
quad bench drift case at ss, which searches at -40 C and restarts at 125 C,
never divided (fewer than 12 I edges), and its duty trim bench at ff, -40 C did
not finish its operating point in 5 minutes. The chain stays, and the short
first period at ff stands in the pending list under divider_overspeed.

The chain was later replaced by a release flop on clk rising, which also
removes the short first feedback period at ff (see div2-release-race).
