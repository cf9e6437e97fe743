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
