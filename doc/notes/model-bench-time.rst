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

3. Rows that a search can choose
--------------------------------

The sweep at the bench's own temperature read all 16 bands at the five vctl
points, although the gain cases, the drift cases and the lock time use the
rows of only those bands that a search at the corner or at either end can
choose (bands 0 to 4 at ss, 3 to 8 at tt and 8 to 15 at ff). The bench now
reads every band at vmid first, then the other ends, and last the five-point
rows of the bands that a search on any of the vmid columns chooses, in a
second short run at the bench's temperature. The other rows stay empty, and a
band that can be chosen without its row fails the bench. The search runs on
the vmid column as read, no longer interpolated in the five-point table.

Every vmid reading steps the bands from the fastest and halts once two bands
have read 1 % below 800 MHz over their first period. Bands are slower in
order, so no later band can be chosen at any ratio, and those bands keep 0 Hz
as in the drift bench. At an end read in one run with its 0.45 and 1.25 V
entries, vmid now comes last, which costs one more vctl wait. At ss the vmid
readings stopped after band 5 at both temperatures, and at tt after band 9 or
10. At ff only bands 14 and 15 read near or below 792 MHz, so the ff readings
read every band.

4. Result
---------

The ring runs of the bench simulated 723, 1140 and 1034 ns at ss, tt and ff in
place of 1321, 1551 and 1122 ns. The table compares the bench before and after,
run side by side (model bench, schematic), with other simulations sharing the
machine, so CPU times are a little high.

========================  ==================  ==================
Figure                    Before              After
========================  ==================  ==================
ss CPU time (ring runs)   126.0 s (91.0 s)    86.8 s (49.3 s)
tt CPU time (ring runs)   153.4 s (111.6 s)   124.6 s (86.4 s)
ff CPU time (ring runs)   122.8 s (88.0 s)    115.2 s (81.0 s)
========================  ==================  ==================

The figures moved as follows (model bench, schematic, the last sign-off run's
value first).

==================  ==================  ==================  ==================
Figure              ss                  tt                  ff
==================  ==================  ==================  ==================
bw_mhz, before      1.7874 to 1.9538    1.9591 to 2.1185    1.9184 to 2.2140
bw_mhz, after       1.7836 to 1.9772    1.9188 to 2.1111    1.9600 to 2.2107
pm_deg              53.606, 53.396      53.464, 53.588      52.340, 52.277
drift_margin_pct    1.536, 1.536        2.176, 2.181        -0.940, -0.940
lock_us             9.40, 9.40          9.40, 9.40          10.68, 10.04
==================  ==================  ==================  ==================

The five-point rows moved by less than 0.1 % at ss, but a local gain is the
difference of two readings 0.2 V apart, so it moved by 1 to 2 %, and by up to
9 % for band 9 at ff between 0.65 and 0.85 V. Adjacent columns of a row are
now read 70 to 100 ns apart, where the full sweep read them about 200 ns apart
while the ring still drifted after its start, so the new gains carry less of
that drift. Direct vmid readings at ss are -0.07 to +0.36 % off the
interpolated ones, which changed the rival bands of a few ratios. At tt the cases band 6 at 0.649 V for ratio 16.5 (1.919 MHz) and band 4
at 0.636 V for ratio 18.5 joined the set, which set the least bandwidth. At ff
band 9 at ratio 19 moved from 0.777 to 0.775 V and the case's local gain from
222.6 to 243.2 MHz per V, and the lock time at that ratio fell from 10.68 to
10.04 us. With the pump mirror halved (the planted fault, model bench, ss) the
bandwidth read 1.1034 to 1.2216 MHz, so the bandwidth row still fails, in
81.0 s of CPU time while more simulations shared the machine. The planted fault
reruns the whole bench at the three corners, so the fault run gains as much.
