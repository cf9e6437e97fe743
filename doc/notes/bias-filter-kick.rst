Bias: filtered tail gate moved by the ring starting
===================================================

With the filter carried to the ring's fixed tail, i_osc is a node of 3.3 MOhm
and about 1.9 pF. When the ring starts from its operating point with en already
high, its rail moves from about 0.45 V (ring at rest, tail near triode) to
0.72 V, and the change of the 75 um tail's gate charge lifts i_osc. In a scratch
deck at tt (band 4, 0.85 V) the gate rose by 5.8 mV and the ring ran 986 MHz,
about 1 % above the 975 MHz that the settled gate gives, and the filter needs
about 6 us to take the step back out. A step of vddo does the same.

The bias bench then showed a second part of it. The bypass opened about 0.45 us
after en while the two cores were still settling (i_cp between 95 and 109 % of
final), and at ss, -40 °C the standard nfet switches were barely on with their
source at 0.85 V, so the tail current stalled at 89 to 98 % of final and took
10 to 20 us to close the rest.

The bypass switches are now nfet_01v8_lvt (4 um), and the timer (575 um of
res_high_po into 4 pF) keeps them closed for about 1.5 us, after both cores have
settled and after the ring has started. In benches/bias.sp the tail current is
within 1 % of final 0.22 to 0.41 us after en at tt, ss and ff at -40 and
125 °C. A scratch deck at tt (band 4, 0.85 V) that steps en with the ring powered read
967.4 MHz at 0.5 us and 968.2 MHz at 1.0 us, while the bypass was closed, and
965.8 MHz at 2.0 us, after it opened, when the switches' turn-off left the gate
1.5 mV low. A deck that starts from the operating point with en high still
sees the ring-start step. The ring bench, which starts that way, reads the same
point at 976.1 MHz, 0.8 % high. That error is common to both temperature ends
of the drift bench.

A ring supply that comes up after en gives the same kick without a bypass to
take it out. In a scratch deck at ff, -40 °C (band 0, vctl at vdd, schematic)
with the bias already on and vddo ramped in 0.5 ns, i_osc stood at 0.938 V
200 ns later, against 0.843 V with the ring started from its operating point,
and the ring ran 2159 MHz against 1867 MHz. The bypass closes only after en
rises, so en must rise after vddo is up. The datasheet's pin section states
that rule for every supply.
