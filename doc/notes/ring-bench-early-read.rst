Ring bench read before the ring settled
=======================================

The first ring bench measured eight periods starting 5 ns after the supply
ramp and stopped at 19 ns. Read that way the ring ran 10 % fast at tt and 3 %
at ss, band 15 (every bank switch closed) moved as much as band 0, the run was
too short for eight periods below 600 MHz, and a point that found no edges kept
its vector index, so ss at 125 °C printed fmin_mhz as 75 MHz (atilt-quad design
review, R22). The bench's timing was the cause. The starved rail and the
mirrors that feed it were still recovering from the supply ramp.

benches/ring.sp now feeds the ring from the bias cell, as the loop does, and
runs one transient a band with vctl stepped through its five points from a
1 kOhm source. The first point is read 40 ns after start and each later point
15 ns after its step, over a 22 ns window that holds eight periods down to
410 MHz. The period measure is cleared before each point, so a point without
edges divides by zero and voids the run instead of leaving a stale value.

The first version of this bench used a fixed 15 ps step and a 22 ns window for
every band and took 148 s of CPU time at ff, -40 °C, against the 150 s that CI
allows a ring run, and its window was one period short for band 15 at ss,
-40 °C (394 MHz). The step is now a fortieth of the band's fastest period
(14 ps for band 0), and each band's window is ten periods of the previous
band's slowest point with 12 % to spare. The run at ff, -40 °C then took 124 s.
A 50-step rule changed no entry by more than 0.07 %.
