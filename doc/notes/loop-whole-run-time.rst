Whole transistor loop run too long for a corner
===============================================

The first form of the loop bench ran the whole top level on transistors with the logic in
d_cosim for 5.0 us: the logic's bias wait of 30 reference cycles, lock from vmid at ratio 18 with
the ratio write at 3.4 us, and 1.5 us of step response, at 20 ps steps. At tt it had used 30.5
CPU-minutes when it was stopped, short of the end of the run, against 20 CPU-minutes a corner for
the whole bench. A 1.1 us run of the same deck had taken 3.3 CPU-minutes, so the later part of the
run went slower than the lock bench's 3 CPU-minutes a microsecond, which was not traced further.

The bench now uses the specification's two-run form at every corner. The settling run keeps the
bias, detector, pump and filter as transistors and the logic in d_cosim, with the oscillator a
d_osc on the searched band's table from the ring deck at the corner and the divider a counter in
the same Icarus run. The second run is thirty reference cycles of the whole top level on
transistors alone, started at the settled vctl with fb late, whose first ten cycles give the
count and the sign of the correction and whose last eight give the reference spur.
