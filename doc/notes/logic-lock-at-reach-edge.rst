Lock declared before the phase settled at the edge of reach
===========================================================

In the first logic bench run, startup at ff with k = 0 failed its phase check.
The search chose band 15, whose bottom at ff, -40 °C is 798.2 MHz against the
800 MHz target. After release the detector saw fb early and pumped down, and
the plant let vctl run to 0 V while the ring stayed at 798.2 MHz. The phase
then drifted in by about 0.05 ns a cycle. The counts stayed exact because the
counted q2 edge never crossed a window boundary, so lock was declared at
7.58 µs, and the plant's phase error was still above 1 ns 1 µs later.

Cause: the plant clamped the frequency to the table's window but not vctl, so
the filter wound up far below 0.45 V, and the logic's lock is a frequency
criterion that cannot see a slow pull-in.

Fix: the plant holds vctl within 0.45 to 1.25 V, as the pump's compliance
does, and every case now checks the phase 2 µs after lock. The case passes
with lock at 9.50 µs and a phase error under 1 ns when lock is declared. The
lock criterion itself is unchanged. The margin of 0.2 % between band 15 and
the target at ff stays open in the ring.
