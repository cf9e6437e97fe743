Model: the ring lags behind vctl
================================

The first two-temperature sweep of the model bench stepped vctl every 10 ns and
read the ring over the last 7 ns. At tt, 27 °C, band 7 read 772 MHz at 0.45 V
after the first 40 ns, but 846 MHz when it came back to 0.45 V after a step to
1.25 V, so the ring had not followed the step. On a scratch run with a 0.1 V
step the ring reached 63 % of its new frequency about 10 ns after the step, and
it did so alike on the bias cell and on an ideal 10 uA source. The lag is in
the ring's own V-to-I path, and it adds phase at the crossover that the
open-loop gain of the plan leaves out (about 6° at 2 MHz for 8.6 ns).

The model bench now measures the lag (model/decks/lag.sp, 0.1 V steps at the
bottom and top of the window) as the mean delay of the frequency step, the
integral of 1 - y, which sets the phase lag at low frequency. The model carries
it as a first-order lag of that time constant, in the open-loop gain and in the
time-domain loop. The sweep waited ten times the lag after each vctl step, and
now waits five times (see the note on the ring read twice). With
the repaired ring the lag came to 2.1 ns at tt (model bench, tt, schematic).
A slow drift of the ring, seen in the 20 ns before each step, is taken out
before the delay is read, because at ff it had made the delay negative.
