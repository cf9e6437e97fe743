div2: no start from reset at a fast clock
=========================================

At clocks near the ring's top the divide-by-2 can leave reset in a state that
never divides. In a scratch copy of the div2 bench at ss (1.71 V, 125 C, nominal,
schematic) with the clock at 2200 MHz and the reset released at 3.15 ns, p0 and
p180 stayed equal between 0.03 and 0.33 V and p90 and p270 equal between 1.3
and 1.6 V for the whole run. Each latch then copies an equal pair into an equal
pair, and the weak keepers cannot separate the two nodes within a half period.
The same state held in a quad bench copy at ss, mismatch sample 2, when the
ring started near 1155 MHz with i_osc lifted (see the note on the ring-start
lift in the whole-loop decks): p0 stayed between 0.05 and 0.49 V and p90 between
1.08 and 1.62 V for 85 cycles. With the lift removed the ring starts near
1105 MHz and that sample divides.

Cause. The state is entered during the release. The master's pull-up pfet sits
on rst and opens as soon as rst falls below about 1 V, while the reset pfet on
p90 and the master's pull-down nfet sit on rstb, one slow inverter later. In
the first clk-low phase the master therefore writes p270 high while the reset
pfet still holds p90 high, so both master outputs end high.

Attempt. The reset was run through a chain of three inverters (rstb, rstd,
rstdb), with the reset pfet on p90 on rstb, the reset nfet on p270 on rstd, the
master's pull-up on rstd and its pull-down on rstdb, so that each reset device
lets go before the half of the master that writes against it opens. The div2
bench figures did not move, and at ss the start case still failed one release
in eight at 2200 MHz. In the whole sign-off run the divider bench's ring case
at ff (band 0, vctl at vdd, 2168 MHz) then read one overspeed error: the first
feedback period after reset was 1.07 oscillator periods short, after a first
p0 period of 0.736 ns against 0.922 ns. The same bench with the earlier cell
reads 0 (divider bench, ff, schematic), so the chain was taken out again.

Fix. Open, in the pending list as div2_cold_start. The row div2_start of the
div2 bench counts output periods without a full swing after eight releases at
1400, 1800 and 2300 MHz at ss, tt and ff, and reads 0 with the present cell.
