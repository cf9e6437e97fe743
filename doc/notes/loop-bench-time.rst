Loop and lock benches: run time cut by design
=============================================

1. Runs
-------

The loop bench makes one whole transistor run a corner. The ring starts at its
running levels at the preset vctl, the logic releases the divider at 40 ns,
the loop locks from the preset, holds lock for 0.4 us, takes the ratio write
from 18 to 19 and runs a 0.6 us response window. The lock bench runs the
whole loop from vmid at tt for 1.2 us at ratios 16 and 20, with the ring also
started at its running levels. Both keep 20 ps steps, trap and the tolerances
of the sign-off configuration.

In the sign-off run before this change the loop bench took 904.8, 914.5 and
1225.5 CPU-seconds at tt, ss and ff (its own cpu_s figure), and each lock run
about 11 CPU-minutes. Most of a loop run was whole-chip transistor time:
0.3 us of wait before the release, lock, 0.4 us of hold and a 0.92 us
response, 1.85 to 2.07 us in all.

2. Changes
----------

The changes are listed below with their reason.

=================================  ==========================================================
Change                             Reason
=================================  ==========================================================
Ring started at its running tail   From the held ring the rail started at ground and the duty
rail, duty servo and output        servo at the supply (0.0003 V and 1.71 V in the ss run's
average (``.ic``)                  operating point). The tail's gate charge then kicked i_osc,
                                   and the ring ran 10 to 20 % fast at first and settled over
                                   about 0.3 us (1070 MHz in the first 20 ns at ss, 906 MHz at
                                   280 ns). On the chip this passes during the bias wait.
Loop released at 40 ns             The 0.3 us wait only let the kick above decay. With the
instead of 0.3 us                  settled start the ring's frequency moves by 0.05 % (ss) to
                                   0.19 % (ff) between the two 12 ns windows before the
                                   release, which the bench now prints (ring_drift_pct).
Band decks at 20 ps first          At 16 ps every band at ss stopped on "Timestep too small"
                                   and ran again at 20 ps, about 45 CPU-seconds lost a run.
Response window 0.6 us             The window still holds both peaks (phase error at 0.14 to
instead of 0.8 us                  0.16 us, vctl at 0.25 to 0.29 us) and the decay after them
                                   to 0.21 of the peak at tt and 0.33 at ss. The decay's time
                                   constant is 0.15, 0.24 and 0.33 us at ff, tt and ss. An
                                   error in it makes its largest difference 0.8 to 1.2 time
                                   constants past the peak (for errors up to 50 %), which is
                                   0.43 to 0.56 us at ss.
Two reference periods less after   The first longer feedback period starts 49.7 ns after the
the response window                write at every corner, so five periods after the window
                                   leave its last fb and reference edges inside the run.
Lock run stops at 1.2 us           Lock now comes at 0.41 and 0.59 us, so a lock as late as
instead of 1.6 us                  0.8 us is still judged with the 0.4 us hold.
Only the written and measured      The decks kept every node and branch of the top level.
vectors are kept (``save``)
=================================  ==========================================================

The loop run takes the ring's levels from its own band deck. That deck now
prints the mean rail, servo and output average over each of its five vctl
windows, and the bench takes them at the preset vctl on the searched band.
The rail does not move with the band (0.775 V at 0.85 V at tt, bands 4 to 8)
and falls 0.065 V from 0.45 to 1.25 V of vctl, and the servo rises about 6 mV
a band towards the faster bands. The lock deck has no band run, so it carries
the tt levels at vmid by ratio. It prints the rail and servo over the 20 ns
before its release, which came within 3 and 7 mV of their start at ratio 20.

The lock, the hold, the spur window of 16 periods, the phase offset, the
preset, the ratios and the ratio step are unchanged. The logic's order is also
unchanged (reset, preset writes, bias wait, en from its flop, release), and
only the host's release time moved. The ``.options bypass=1`` setting, a
larger maximum step and other tolerances were not used.

3. Results
----------

The table gives each run of the new form, made with ``signoff sim`` at one
corner, schematic, nominal, with other simulations sharing the machine at
times, so CPU figures can be a little high. CPU time is the bench's own cpu_s
figure for the loop and ``time`` over the run for the lock bench.

==========  ========  ===========  ============  ============  ==========
Bench       Run       Simulated    CPU before    CPU after     Wall after
==========  ========  ===========  ============  ============  ==========
loop        tt        1.41 us      904.8 s       585.4 s       589 s
loop        ss        1.43 us      914.5 s       527.1 s       530 s
loop        ff        1.47 us      1225.5 s      761.5 s       765 s
lock        tt, 16    1.2 us       515.1 s       421.5 s       421 s
lock        tt, 20    1.2 us       515.1 s       431.5 s       431 s
==========  ========  ===========  ============  ============  ==========

The loop bench fell by 35 % (tt), 42 % (ss) and 38 % (ff), 3045 to 1874
CPU-seconds over its three runs, and the lock bench by 18 % and 16 % against a run of the earlier deck at ratio 20 (515.1 CPU-seconds, 514 s wall, same machine).

The rows were met as given below, before from the sign-off run of the earlier
form and after from the runs above (schematic).

==========================  =====================  =====================
Figure                      Before, tt / ss / ff   After, tt / ss / ff
==========================  =====================  =====================
loop lock_us                0.20 / 0.38 / 0.38     0.22 / 0.24 / 0.28
loop spur_dbc               -62.94 / -60.19 /      -66.02 / -61.76 /
                            -58.95                 -66.53
loop model_error_pct        2.74 / 2.81 / 2.63     2.71 / 3.02 / 2.39
lock lock_us, ratio 16, 20  1.03, 1.07             0.41, 0.59
lock power_mw, ratio 20     4.39                   4.39
==========================  =====================  =====================

The lock bench's lock times fell because its transient no longer starts with
the kick. Before, the ring ran fast from vmid and the phase error slipped to
-9 ns at ratio 20 before the loop pulled in. It now reaches -5.2 ns. In lock
vctl settles 6 to 11 mV higher than before (0.780 against 0.769 V in the lock
bench at ratio 20, 0.826 against 0.820 V in the loop bench at tt), because the
ring no longer carries the kick's slow tail. The spur window now ends at 0.71
to 0.77 us instead of 0.93 to 1.15 us. Why the spur fell by 7.6 dB at ff has
not been traced.

4. Open points
--------------

The band deck reads its ring faster than the loop runs it. The searched
band's curve sets the preset for 900 MHz at 0.791, 0.932 and 0.889 V at tt, ss
and ff, and the loop holds 900 MHz at 0.826, 0.953 and 0.937 V, about 1 % of
frequency (loop bench, runs above). The band deck starts its ring from the
operating point with its bias timer full, and its i_osc sits 5 mV above the
loop's (0.8429 against 0.838 V at tt, loop bench, first run of this change).
The preset missed by about as much before this change (29, 12 and 49 mV). A preset closer to the loop's own would shorten the lock, and
would change the case's starting frequency error.

The bias's bypass ends about 1.2 us after en at tt, which now falls about
0.45 us into the response window instead of the hold. It moved i_osc by
0.15 mV in the tt run, and the largest model difference of every corner comes
before 0.19 us.

Each 16 ps stop was at a corner of the band deck's vctl source (139 and
177 ns), with the time step cut to 2e-23 s, so it points at the time grid
meeting a breakpoint rather than at the circuit. It was not traced further.

5. Run time by phase
--------------------

After the cut above the whole CI still took 225.9 CPU-minutes, 36 of them
in the loop bench and 16 in the lock bench. The transistor run holds its
time step at the 20 ps maximum nearly throughout (72393 points over 1.41 us
at tt), so its CPU time divides over its phases as its time points do. The
loop bench now prints that division (the ``phase`` lines, with
``transistor_cpu_s``).

The table gives the division of the transistor run in the whole sign-off
run, CPU time being the bench's cpu_s less its block decks
(``deck_cpu.txt``, 88, 78 and 94 s), shared by time points.

==========  =================  =======  =======  =======  ==========
Phase       Span at tt         tt       ss       ff       Share
==========  =================  =======  =======  =======  ==========
start       0 to 0.04 us       16 s     15 s     21 s     3 %
lock        0.04 to 0.26 us    89 s     90 s     158 s    16 to 19 %
hold        0.26 to 0.71 us    181 s    167 s    254 s    31 to 32 %
response    0.71 to 1.41 us    283 s    260 s    395 s    48 to 50 %
==========  =================  =======  =======  =======  ==========

The response was the largest term. At every corner the run ended 0.6 us
and five reference periods after the write. The window was set by the slowest corner, ss, whose decay time constant is
0.33 us, while it is 0.24 us at tt and 0.17 us at ff. In the sign-off run
the largest difference from the model came before 0.19 us at every corner.

6. Changes of the third cut
---------------------------

The response window now ends 1.25 of the model's own decay time constant
past the model's peak phase error, and at least two reference periods past
its vctl peak, rounded up to whole reference periods. The model's step is
computed from the corner's block measurements before the transistor run,
and the bench prints the time constant (``model_decay_us``) and the window
(``window_us``). An error of up to 50 % in the transistor loop's time
constant makes its largest difference between 0.7 and 1.22 of the model's
time constant past the peak, so it still falls inside the window. The
time constant is fitted to the logarithm of the model's phase error while
it falls from 0.7 to 0.25 of its peak. The model's and the transistor
loop's time constants differed by 2 % or less in the sign-off run (0.239,
0.326 and 0.170 us against 0.240, 0.320 and 0.171 us at tt, ss and ff).

The run now ends four reference periods past the window, counted from the
write, instead of five. The first longer feedback period starts 2.5 periods
after the write, so the window's last fb edge and its reference edge still
lie in the run.

The hold, the lock rule, the spur window, the preset, the release time and
the 20 ps step are unchanged. The hold is the lock rule's 0.4 us (0.39 us as
judged), which the lock bench shares, so shortening it would ease that
rule.

7. Runs of the third cut
------------------------

The table gives the runs made with ``signoff sim`` at one corner, schematic,
27 °C, each one command with ``-j 1``, while other simulations shared the
machine. The time points are exact for each deck and do not depend on the
load. CPU is the bench's cpu_s figure and the wall time is ``time`` over the
command. At tt the earlier bench was run again just before the new one, and
both ran with a load average of 2 to 5 on eight cores. At ss and ff the
before figure is the sign-off run's, and the new runs shared the machine
with a load average of 5 to 8, so they ran 1.3 to 1.5 times slower a time
point than the sign-off run and cannot be set against it directly. The
projected figure is the sign-off run's block decks plus its transistor CPU
time scaled by the time points.

======  =======  =======  ===============  ==========  ==========  ========  =========
Corner  Window   End      Time points      cpu_s       cpu_s       Wall      Projected
                          before, after    before      after       after     cpu_s
======  =======  =======  ===============  ==========  ==========  ========  =========
tt      0.46 us  1.25 us  72393, 64147     723.9 s     635.9 s     639 s     592 s
ss      0.58 us  1.39 us  72675, 70648     609.0 s     788.8 s     817 s     594 s
ff      0.36 us  1.21 us  78991, 65000     922.7 s     1086.6 s    1121 s    776 s
======  =======  =======  ===============  ==========  ==========  ========  =========

At tt, under similar load, the bench fell by 12 % (88 CPU-seconds), and
its transistor run by 12.2 % (622 to 546 s) for 11.4 % fewer time points.
A first tt run of the new form under the heavier load took 881.6 s. At the
sign-off run's rate the three corners take 1963 CPU-seconds instead of
2189, 3.8 CPU-minutes or 10 % less, most of it at ff (147 s) and tt
(65 s). At ss the window is only 0.02 us shorter, so little is gained there.

The new tt run divides as follows: start 17 s, lock 97 s, hold 196 s and
response 236 s of its 546 s of transistor time. The response fell from 50
to 43 % of the run, and the hold is now 36 %.

8. Figures
----------

The response window only moves what comes after the write, and the largest
differences from the model come before 0.19 us, so every judged figure
stayed as it was (loop bench, runs above, schematic).

==========================  ======================  ======================
Figure                      Sign-off run            Third cut
==========================  ======================  ======================
lock_us                     0.22 / 0.24 / 0.28 us   0.22 / 0.24 / 0.28 us
spur_dbc                    -66.02 / -61.76 /       -66.02 / -61.76 /
                            -66.53 dBc              -66.53 dBc
model_error_pct             2.71 / 3.02 / 2.39 %    2.71 / 3.02 / 2.39 %
==========================  ======================  ======================

9. Open points
--------------

The hold is now the largest term of the loop run at ff (37 % of its time
points) and close to it at tt (36 %). The lock bench's 0.4 us rule sets it. A hold set by
each corner's own decay time constant would be shorter at tt and ff but
would change the lock rule of the lock_corners row, so it was not made.
