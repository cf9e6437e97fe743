Ring bench: run time
====================

The ring bench runs six times (tt, ss and ff at -40 and 125 °C) and reads 16
bands at five vctl points in four transients of one group each. At ss,
125 °C it simulated 1.9 us at a step of 22 to 44 ps (62690 time points).
Of that time 55 % is the reading windows themselves (seven and a half
periods, six timed), 14 % the 30 ns windows that let the duty servo settle
before the duty is read at 0.85 V, 13 % the 15 ns waits after each vctl step,
9 % the 3 ns after each band switch and 8 % the four 40 ns starts.

1. Changes
----------

The deck now uses the KLU solver, which moved no figure by more than 0.01 %
and cut the CPU time by 7 % at ss, 125 °C (78.4 s against 72.8 s, schematic,
other simulations sharing the machine). The windows, waits and the step were
left as they were, because the notes on the bench's groups and early read
show each to be needed by the local gain or the duty.

A settled start by initial condition, which would save three quarters of
the start time, was built and then left out, because it moved the band table
at -40 °C by 4 to 5 % and was not clean (see the note on the start kick at
-40 °C).

2. Runs
-------

The figures of the rows at every corner after the change are given below
(ring bench, schematic), with the CPU time of each run while other
simulations shared the machine.

===========  ===========  ===========  ===========  ===============  ========
Corner       fmin_mhz     fmax_mhz     overlap_pct  osc_duty_error   CPU, s
===========  ===========  ===========  ===========  ===============  ========
tt, -40 °C   506.75       1417.7       11.44        0.687 (0.689)    93.1
tt, 125 °C   561.89       1328.6       8.764        0.315 (0.341)    81.5
ss, -40 °C   389.61       1196.0       9.577        0.848 (0.818)    81.3
ss, 125 °C   427.60       1118.4       8.342        0.633 (0.622)    72.4
ff, -40 °C   693.24       1734.2       12.47        0.373 (0.359)    101.9
ff, 125 °C   756.73       1608.1       8.809        0.366 (0.297)    87.7
===========  ===========  ===========  ===========  ===============  ========

The band figures agree with the last sign-off run within 0.02 %. The duty
error, read over three periods, moved by up to 0.07 % (the sign-off run's
value in parentheses), which is the scatter of that reading.

3. Windows of the first group
-----------------------------

The first group's windows are set from fguess, which lies below band 0 at
0.45 V, and lengthen by 10 % a band. Against the last sign-off run's table at
tt, -40 °C they hold 17 to 46 % more time than band 0 to 3 need, most at
1.25 V (band 0, 1417.7 MHz, read over windows set for 1000 MHz). Later groups
are set from the bands already read and hold about 8 % more. Taking the first
group's windows from a lower bound on the gain would save about 3 % of a run,
and moves each reading's time after the start, which shifts the band table by
up to 0.1 % (see the note on the bench's groups). It has not been made.
