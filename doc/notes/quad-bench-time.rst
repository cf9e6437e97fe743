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

4. Time left after the second change
------------------------------------

The whole sign-off run after the second change still spent 100 CPU-minutes on
the 51 quad runs. Its run logs give the simulated time of every start and
decision. Summed over the 51 runs, the split was as follows.

=========================================  ==========  ========
Part                                       Time        Share
=========================================  ==========  ========
Starts (25 ns each, 2.3 a run)             2925 ns     14 %
Search up to the sixth decision            12601 ns    59 %
Tracking after the search                  5274 ns     25 %
Drift case's tracking at 125 C             658 ns      3 %
=========================================  ==========  ========

Four causes were read from the same logs.

- The tracking walked 1 to 4 codes after the search. The comparator
  repeated its last decision up to 0.25 to 0.4 deg past its turning point in
  each direction, so the search stopped one or two codes short and the
  tracking then needed one decision a code to get back.
- The start stepped from the nominal band to a neighbour and straight back
  in four ss runs and one tt run, and needed a third count after a band step
  in five ff runs. The band ratio of 0.95 for every band is 0.92 at ss
  between bands 0 and 1, and 0.93 to 0.96 at tt and ff, so the vctl taken
  after a band step missed by more than 30 mV.
- Almost every early decision of the second search step (16 codes) was taken
  at its first read, 0.3 of the full wait, so the reads came too late.
- The search's last three decisions and every tracking decision fall within
  about 0.6 deg of the null, where no sign is certain before the full wait.

5. Third change
---------------

The bench was changed in four ways. No row, sample, corner or temperature was
dropped, and every decision is still the comparator's.

- The sensor cell's comparator now drives matched inverters ahead of its
  latch, and the qsense bench's ramp reads its decision memory as 0.009 deg
  at tt, nominal (0.66 deg before). The memory term of the early decisions'
  offset bound was lowered from 0.25 to 0.05 deg, so the bound is now 0.9
  deg instead of 1.1 deg.
- The start takes the ratio of each pair of neighbouring bands from the ring
  bench's band tables at its corner, both for the step and for the vctl
  after it.
- The difference is read at every twentieth of the full wait from 0.1 on
  (from 0.3 on at the first decision, where the push's bound holds).
- One vector holds the rule's full wait after every code step. Each decision
  takes its wait from it, and so do the bound on the run's end and the worst
  residual, which before were computed a second time from the same rule.

6. Runs after the third change
------------------------------

Each corner was run with 16 samples and the drift case (`signoff sim
signoff/atilt_quad.toml quad --corner C -j 3`, schematic). Other simulations
shared the machine at a load of 5 to 8 on 8 cores, so the CPU figures are high
by an unknown amount and the wall times are not comparable with the whole
sign-off run's. The simulated time is compared instead, summed over the 17
runs of each corner from the run logs, since the CPU time per simulated ns is
nearly the same over a run. The old figures are from the whole sign-off run
after the second change.

The run times by corner are listed below.

=============================  =================  =================  =================
Figure                         tt                 ss                 ff
=============================  =================  =================  =================
Simulated time, before         6330 ns            8109 ns            5744 ns
Simulated time, after          5558 ns            7098 ns            4817 ns
Change                         -12.2 %            -12.5 %            -16.1 %
CPU, 17 runs, after            2395 s             2444 s             2162 s
CPU per simulated ns           0.431 s            0.344 s            0.449 s
Wall, a sample run             117 to 161 s       125 to 175 s       96 to 143 s
Wall, drift case               246 s              190 s              196 s
=============================  =================  =================  =================

The figures of the same runs are listed below, with those of the whole
sign-off run after the second change in parentheses.

=============================  =================  =================  =================
Figure                         tt                 ss                 ff
=============================  =================  =================  =================
iq_error, worst                1.83 (1.91) deg    1.94 (1.91) deg    1.81 (1.86) deg
iq_error_untrimmed, worst      3.22 (3.40) deg    3.56 (3.56) deg    5.30 (4.91) deg
duty_error, worst              0.42 (0.43) %      1.11 (1.13) %      0.92 (0.96) %
quad_frequency, worst          0.17 (0.16) %      0.32 (0.32) %      0.38 (0.39) %
quad_drift                     0.55 (0.73) deg    0.59 (0.52) deg    0.68 (1.00) deg
quad_drift_frequency           0.18 (0.19) %      0.22 (0.24) %      0.04 (0.04) %
early_missed                   0                  0                  0
=============================  =================  =================  =================

Tracking fell from 1604 to 1129 ns at tt, 1980 to 1349 ns at ss and 1689 to
1067 ns at ff, with track_moves 1 or 2 in every sample (1 to 4 before). The
search fell by 4 to 5 %, mostly because the early decisions of the second
search step came about 5 ns sooner (tt), and the starts by 50 to 125 ns a
corner.
Most final codes moved by one or two, since a decision near the null now
follows the difference instead of the comparator's last decision. Over the
whole sign-off run the quad bench's 100 CPU-minutes split as 31, 40 and
29 minutes for tt, ss and ff by simulated time, so the change saves about
3.8, 5.0 and 4.6 CPU-minutes there, 13 in all. The shorter tracking gave
about 9 of the 13. The untrimmed error of ff sample 11 rose to 5.30 deg,
while its mean (2.74 deg) stayed inside the first wait's 4 deg.

7. What is left
---------------

The search's last three decisions and the tracking still wait in full, and
at tt they take about 3.1 of the 5.6 us simulated. Their waits follow from
the averagers' tau and the 0.1 deg residual, which the quad bench cannot shorten
alone. Most runs still count the ring twice, because mismatch moves the
ring's frequency by up to 5 % and a vctl move of more than 30 mV is not
taken from one count.
