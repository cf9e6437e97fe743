Model: bench run time
=====================

The model bench runs at tt, ss and ff, and the halved pump mirror fault runs
it again at all three. Its ring runs took most of its time: at ss 52.9 s of
CPU time for the sweep at the bench's temperature and 31.8 s for the other
temperature end, of 110.5 s in all (model bench, ss, deck_cpu.txt).

1. Temperature ends
-------------------

The end runs read every band at 0.45 V, vmid and 1.25 V. The model uses an
end's vmid column for every band, because the band search runs on it, but
its 0.45 and 1.25 V entries only for the drift margin, and there only for
the bands that a search at the other end can choose (two candidates at most
for each of the nine ratios). An end run now reads those bands at 0.45 V,
every band at vmid and those bands again at 1.25 V. At ss and ff the other
end's search runs on the bench's own table, so one run does it. At tt both
ends are other, so three runs are made: -40 C at vmid, then 125 C with the
bands that the -40 C search chooses, then -40 C at 0.45 and 1.25 V with the
bands that the 125 C search chooses. The last step is 0.8 V, and a vctl step
of more than 0.45 V waits twice the usual five lags. Entries that are not
read stay empty (nan in the tables, null in model_params.json), and a drift
case that meets one fails the bench. The ring runs also use the KLU solver.

At ss the -40 C end read bands 0 to 4 at the window ends and at tt 3 to 8
at -40 C and 3 to 7 at 125 C, in place of all 16.

2. Result
---------

The table compares the bench before and after at ss, run side by side (model
bench, ss, schematic), and at tt against the last sign-off run (model bench,
tt, schematic, which ran on a machine carrying about 1.6 times the load).

========================  ==================  ==================
Figure                    Before              After
========================  ==================  ==================
ss bw_mhz                 1.7869 to 1.9543    1.7874 to 1.9538
ss pm_deg                 53.606              53.606
ss drift_margin_pct       1.537               1.536
ss lock_us                9.4                 9.4
ss CPU time (sweep, ends) 110.5 s (52.9, 31.8)  99.3 s (52.8, 21.3)
tt bw_mhz                 1.9116 to 2.1230    1.9591 to 2.1185
tt pm_deg                 53.459              53.464
tt drift_margin_pct       2.153               2.176
tt lock_us                9.4                 9.4
tt CPU time (sweep, ends) 170.1 s (64.0, 73.5)  111.5 s (48.7, 37.7)
========================  ==================  ==================

At ff the bench read 1.9184 to 2.2140 MHz, 52.34 deg, -0.94 % and 10.68 us
(1.9223 to 2.2176 MHz, 52.357 deg, -0.935 % and 10.68 us in the last
sign-off run) with 92.4 s of CPU time (133.9 s), 18.6 s of it in the end run
(34.9 s). With the pump mirror halved (the planted fault, model bench, ss)
the bandwidth read 1.1056 to 1.2073 MHz, so the bandwidth row still fails,
in 87.7 s of CPU time.

The least bandwidth at tt rose by 2.5 % because the -40 C vmid column is now
read from the start of its run, 0.2 to 0.4 % higher than when it was read
after the 0.45 V sweep, while the ring recovers from its start (see the note
on the start kick at -40 C). That moved the band that a -40 C search chooses
at ratio 18.5, and the case with band 4 at 0.640 V (1.912 MHz) left the set.
The KLU solver moved no figure and saved no measurable time in the sweep.
