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

A shortened copy of the lock bench (tt, ratio 20, 0.4 us, probes on the
oscillator, sel, the select lines and two phases) was run twice, with the
drawn and with the schematic selector. The divider counted 20 oscillator
periods in every feedback period in both, and the phase error and the
oscillator's frequency agreed within 0.1 ns and 1 MHz up to 0.14 us (fb
leading by 4.8 ns at 1018 MHz). From there the schematic run pumped vctl down
to 0.68 V and pulled in. The drawn one pumped it down only to 0.827 V by
0.22 us and then up to 1.36 V by 0.33 us while fb still led by 6 to 10 ns, so
the loop slipped a cycle. Neither run shows a partial pulse on fb or sel, so
the detector or the pump acted against the phase error in that run, for a
reason not found: up and dn were not probed.

The divider bench met every row in the same run, at 800 and 1000 MHz for every
k and from the ring, at -40 and 125 C. The extracted selector lengthens sel's
high pulses by about 33 ps at tt (shortest pulse 90.6 % of the oscillator
period against 96.0 %), through the 11.6 fF of its common node, and sel clocks
the former and the divide-by-8. Whether the loop runs' misses come from that
duty shift acting on the former's request path, or from the k latch's hazard
(pending, divider_k_write_hazard), is not found yet; the lock run above points
at the detector and pump rather than the divider. Until then the models
configuration simulates the schematic selector.
