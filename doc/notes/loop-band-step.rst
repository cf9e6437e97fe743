Loop bench: band run stopped on its time step at ss
===================================================

The first loop run at ss with the one-band deck stopped in its first band.
Band 8 at ss, 125 °C, 1.71 V, run at 16 ps steps as the ring bench's fastest
band, aborted at 139 ns with "Timestep too small" on the vctl step from 0.85
to 1.05 V, so no period of that window was measured and the bench failed
(loop bench, ss, schematic). The ring bench does not meet this because it
runs its slower bands at up to 32 ps, from the band before.

Fix. A band whose transient stops on its time step is run once more at
20 ps, the step of the whole-loop decks, which still gives 50 steps a period
at 1 GHz. The bench prints the step that each band was read at. A band that
stops at both steps fails the bench.

In the next ss run every band that the search asked for (8, 4, 2 and 1)
stopped at 16 ps and was read at 20 ps, which cost about 45 s of CPU time in
runs that were thrown away (loop bench, ss, schematic). Starting at 20 ps at
every corner would save that, and would move the tt bands by the difference
between the two steps, which has not been measured.
