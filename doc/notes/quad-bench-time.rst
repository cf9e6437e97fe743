quad bench: run time of the trim
================================

The quad bench was the largest user of CI time, about 120 CPU-minutes for its
51 runs, because each run waited for the sensor's averagers over 450 to 550 ns
of a 530-device circuit. A profile of one trim pass showed the 20 ps step as
the binding step and three quarters of the time in device evaluation, so the
run time is set by the simulated time. A larger step (60 ps) saved 4 % and
moved the trim code by three, and looser tolerances or device bypass moved the
ring, so the schedule was changed instead. All figures are from the schematic.

1. Changes
----------

The bench now takes three steps.

- The averagers' difference is read at every tenth of the full wait from 0.3
  on, and the comparator is clocked once the settled decision's sign is
  certain. The bound holds the remaining step response (1.5 times the step
  on tau), the comparator's offset and memory (1.1 deg) and its kickback
  (0.4 deg). Every decision is still the comparator's.
- div_rst is held for 1 ns instead of 4 ns, since the phases start at their
  reset levels by .ic. The reset's push on the averagers fell from about
  53 to at most 30 deg, so the first wait bounds 34 deg instead of 70. The
  post fails a sample whose untrimmed mean exceeds the 4 deg left.
- Each corner and temperature starts from its nominal part's band, vctl,
  rail and servo levels, and a search that steps back to a band takes vctl
  from that band's own count.

2. Result
---------

The ss run with 16 samples and the drift case (`signoff sim
signoff/atilt_quad.toml quad --corner ss`, other simulations sharing the
machine) is compared below with the bench before the change.

=========================  =================  =================
Figure                     Before             After
=========================  =================  =================
CPU, 17 runs               2410 s             1728 s
iq_error, worst            1.91 deg (s16)     1.91 deg (s16)
duty_error, worst          1.08 % (s8)        1.13 % (s8)
quad_frequency, worst      0.32 %             0.32 %
quad_drift                 0.47 deg           0.52 deg
=========================  =================  =================

Thirteen of 16 samples ended on the same code. In samples 1, 6 and 11 one
decision near the null went the other way. No early decision differed from
the comparator's, and the smallest margin of one was 0.13 deg.

In the whole sign-off run after the change the 51 runs took 6016 s of wall
time with eight simulations at a time on eight cores, about 100 CPU-minutes.

3. What is left
---------------

The saving stops near 28 % for three reasons.

- The last three search waits (4, 2 and 1 codes) and the tracking are near
  the null, where no sign is certain early, so they wait in full.
- Tracking walks 1 to 3 codes. The records' read_deg show a decision memory
  of about 0.2 deg either way (at ss the comparator said late at -0.22 deg
  after a late decision), and a run with 120 ns between tracking decisions
  walked as far. The duty servo moved only 3 mV within a run, so it is not
  the slow state.
- At ss, 125 C the ring speeds up by 0.17 % over 500 ns in every sample,
  because the switched-off band capacitor nodes (xring.bank1x) charge from
  0 V for more than 850 ns. This moves quad_frequency, not the run time.
