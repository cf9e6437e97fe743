Whole transistor loop run too long for a corner
===============================================

The first form of the loop bench ran the whole top level on transistors with the logic in
d_cosim for 5.0 us: the logic's bias wait of 30 reference cycles, lock from vmid at ratio 18 with
the ratio write at 3.4 us, and 1.5 us of step response, at 20 ps steps. At tt it had used 30.5
CPU-minutes when it was stopped, short of the end of the run, against 20 CPU-minutes a corner for
the whole bench. A 1.1 us run of the same deck had taken 3.3 CPU-minutes, so the later part of the
run went slower than the lock bench's 3 CPU-minutes a microsecond. The bench then took the
specification's two-run form, which R38 and R39 of the design review rejected: a run from a
preset close to lock fits under 30 minutes, and the settling run's behavioural oscillator and
counter leave the ring and the divider out of the model comparison.

Cause. With any XSPICE device in the circuit (d_cosim and its bridges) ngspice lowers its
truncation tolerance trtol from 7 to 1, and its log says so ("Reducing trtol to 1 for xspice 'A'
devices"). That tightens the time-step control at every edge of the ring, the divide-by-2 and
the buffers, once all of them run. The lock bench has no XSPICE device and keeps 7. The first whole run
of the present bench at tt, with trtol at 1, had not reached its end at about 3.1 us after 18
CPU-minutes and was stopped by the bench's time-out. The same run with ``set xtrtol=7`` ended at
3.13 us after 16.0 CPU-minutes of ngspice, 5.1 CPU-minutes a microsecond, which is the lock bench's
rate (24.8 CPU-minutes for its two 2.4 us runs at tt). The earlier form's fast first microsecond is
the bias wait, in which the divider chain is held in reset.

Fix. The bench makes one whole transistor run a corner with ``xtrtol`` at 7. It starts from vctl
preset where the searched band's tuning curve gives 900 MHz, with fb 0.5 to 1.3 ns late, runs the
logic's reset, preset writes and bias wait on a bench clock before the reference starts, writes
the ratio as soon as the lock rule has held for 1.02 us, and stops 1.62 us later. The lock rule
and the 1.5 us response window set most of the run, which is 3.1 to 3.5 us long. With the final
cells and the ground straps the bench took 17.8 CPU-minutes at tt, 2.7 of them for the block
measurements (loop bench, tt, 27 °C). With the earlier cells it took 18.6 at ss and 20.7 at ff, and
one tt run on a more heavily loaded machine took 28.7. That is under the 30 minutes of the
specification's condition, though the load can bring it close, and over the 13 CPU-minutes
planned for the bench in CI. That part stays open. At ff the final cells stall the run at its
operating point (see the note on it).

Cut to what the measurement needs
---------------------------------

The bench then took 20 to 22 minutes a corner in the sign-off run, and a
slower machine did not finish it at ss within its 45-minute time-out. Three
parts of a run did work that the measurement did not need.

- The block measurements ran the ring bench's whole band table (16 bands at
  five vctl points, 168 s of the 3.5 CPU-minutes of blocks at tt). The search
  now simulates each band only when it asks for it, in a one-band copy of the
  ring bench's fixture, which is four or five bands.
- The host waited for 1.02 us of held lock before the ratio write, and the
  response window was 1.5 us. The hold is now 0.4 us, which holds the spur
  window and outlasts the loop's slowest time constant (about 0.25 us, the
  tail of the lock transient at tt), and the window is 0.8 us, by which the
  step response has fallen to 8 % of its peak at tt (19 % at ss).
- The loop was released 40 ns after the ring started from its held operating
  point, while the bias's bypass was still taking the ring-start lift out of
  i_osc. The ring ran fast for about 0.15 us, the phase error swung from
  +1.09 to -1.84 ns and vctl fell to 0.727 V before the loop pulled in (loop
  bench, tt, first run of this change). The release now waits 0.3 us, so lock
  is judged on the loop's own transient from the preset, and the wait runs
  with the dividers in reset.

With en from the logic, the 0.4 us hold and the 0.8 us window, and still the
whole band table and the 40 ns release, the tt run ended at 2.29 us and locked
in 0.841 us, with a spur of -51.31 dBc and a model error of 2.81 % (loop
bench, tt, schematic). It took 24.3 minutes of wall time and 21.0 CPU-minutes,
on a machine where about ten simulations shared eight cores, so its ngspice
part ran at about 7.6 CPU-minutes a microsecond against 4.6 in the sign-off
run. The present form took 14.8 minutes at tt and 24.3 minutes at ss on the
same loaded machine (loop bench, schematic), against the 7 minutes aimed at.
Most of that is the transistor run's simulated time, 2.0 us at tt and 3.1 us
at ss, at 5.9 and 7.0 CPU-minutes a microsecond. The ss run was long because
vctl drifted from its preset before the release (see the loop's
description).
