Logic: en high during reset
===========================

en was the complement of the power-down bit, which resets to 0, so en was
high while rst_n was low. The bias's 1.5 us bypass then ran from the logic's
power-up and not from the sequencer's start. A long reset or a late ring
supply let the ring start after the bypass had ended, fast by up to 16 % for
several microseconds, and the band search counted that ring (R46 of the design
review).

The reset test, extended to count samples with en high while rst_n is low,
counted 15 such samples on the former RTL (logic bench, RTL simulation). No
bench drove en from the logic, so the loop bench could not show it either.

Fix. en is a flop that is 0 in reset and is set on the first reference edge
after it. The bias wait of BIAS_CYCLES counts from that edge. A power-down or a
CTRL restart clears the flop for at least BIAS_OFF_CYCLES (15 cycles, 0.3 us,
the shortest power-down that the bias bench's repower row covers), so the
bias's timer is emptied and the next rise of en opens a whole bypass. The
sequencer stays in the bias wait while en is low. A RATIO write still starts a
new search without touching en.

With the fix the reset test counts no sample with en high in reset and no
unknown output. Three new cases check en through reset, a restart and two
power-downs (one of a single cycle), and the loop bench now takes en from the
logic. Lock from reset in the logic bench moved by one reference cycle
(20 ns), the en edge before the bias wait.
