psel: drawn selector in the loop
================================

The drawn selector meets its own row, but one whole sign-off run with its
extraction in the models configuration (the divide-by-2 and former still
schematics) missed three rows that the schematic meets:

- lock bench, tt, ratio 20: the phase error grew from -2.9 to -9.7 ns over the
  first 0.32 us while vctl stayed near 0.86 V, the loop slipped a cycle and was
  still settling at the end of the 1.1 us run (final error 876 ps), against
  lock in 0.59 us on the schematic;
- loop bench, ss: after the ratio step to 19, feedback periods of 20 and 18
  oscillator periods alternated from 1.04 us on, 12 count errors;
- loop bench, ff: the run ended before the step response window (0.36 us).

The divider bench met every row in the same run, at 800 and 1000 MHz for every
k and from the ring, at -40 and 125 C. The extracted selector lengthens sel's
high pulses by about 33 ps at tt (shortest pulse 90.6 % of the oscillator
period against 96.0 %), through the 11.6 fF of its common node, and sel clocks
the former and the divide-by-8. Whether the loop runs' misses come from that
duty shift acting on the former's request path, or from the k latch's hazard
(pending, divider_k_write_hazard), is not found yet: neither run was repeated
with probes on en, dec and the select lines. Until then the models
configuration simulates the schematic selector.
