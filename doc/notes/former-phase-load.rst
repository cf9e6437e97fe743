former: phase load that followed the rotation
=============================================

The former took the divide-by-2 phases straight onto its gates. Each phase drove two 2 um
low-threshold set-stack nfets and four 0.42 um transmission-gate devices, and the channel
charge of the stack devices depends on whether the nodes below them are discharged, which
follows the rotation. The review of the calibrated loop (finding R44) measured an I-Q high
time at p0 that swung 8.5 ps peak to peak in a five-period pattern at ss and k = 8, against
0.04 ps at k = 0.

The same effect shows in the divider bench, which then swept every k at 1000 MHz. In that run
at ss, -40 °C (schematic, nominal, before the change) the p0 high time less the p90 high time
moved by 0.3 ps over the periods at k = 1 and by 6.1 to 6.7 ps at k = 4 to 8. These figures
were read from the bench's waveform files, whose time step is 20 ps, so they scatter by a few
ps.

Each inner phase is now made by one inverter (4/2 um) from the opposite outer phase, so
inner phase m is the complement of p(m+180). Every divide-by-2 phase drives exactly one such
inverter, whatever the stacks hold, and its gate width (6 um) is close to the 5.7 um it
replaces. One inverter, rather than two in series, keeps the added delay on the clear path
to a single stage. The divide-by-2's reset state (p0 low, p90 and p180 high, p270 low)
reaches the inner phases unchanged.

With the change, the same 1000 MHz run at ss, -40 °C moved the high-time difference by 1.5
to 3.7 ps at every k from 1 to 8 (1.5 ps at k = 8), with no trend in k, which is the scatter
of the reading. In the same bench at ss, -40 °C the least set margin went from 134.5 to 131.2
ps (now at 1000 MHz) and the least clear margin from 139.5 to 124.7 ps (in the ring case both
times). A first cut with 2/1 um inverters lost 20 ps of clear margin at 1000 MHz and once left
the divide-by-2 in its non-dividing state from the ring at ss, -40 °C (the lighter phase load
moved its start), so the inverters were sized to the old gate load.

In the quadrature bench at ss with the change (signoff sim, mismatch samples 1 and 2,
schematic), the worst of the ten measured periods of each trimmed record exceeds its own mean
spacing by 0.21 to 0.25° on rising and falling edges, against 0.43 to 1.38° in each of the 48
samples of the signed run that R44 read. The spread is not gone from every record, though.
Sample 2 before trim reads 0.85° (rising) and 0.96° (falling), and the nominal drift case
(searched at -40 °C) reads 0.68° after its search and 0.34° after tracking at 125 °C. Whether
those records come from the rotation or from a clock that still moves (R43) was not traced.
The other 14 samples and the other corners were not run.
