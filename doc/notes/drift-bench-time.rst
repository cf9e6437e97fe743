drift: bench run time
=====================

The drift bench searches every band at vmid at one temperature end and then
reads the three chosen bands at the five vctl points at the other end, in
both directions, four transients a run. The search side read all 16 bands,
and bands 8 to 15 (400 to 650 MHz) hold the longest windows, although the
nearest band to 800, 900 or 1000 MHz is never among them.

1. Search stopped after the lowest target
-----------------------------------------

The bands slow down in order, so once two bands have read below 800 MHz no
later band can be nearer to any target. The search transient now halts at
the end of every window, reads that band and stops after the second band
below 800 MHz. A band that is not read keeps 0 MHz and is never chosen. At
ss the search stopped after band 5 at both ends, so about two thirds of the
search time is no longer simulated. The deck also uses the KLU solver, which
gave the same figures to 6 digits and about 4 % less CPU time.

2. Result
---------

The table gives the drift bench at ss before and after (drift bench, ss,
schematic). Before and after KLU were run side by side. Other simulations
shared the machine, so CPU times are a little high.

==================  ===========  ===========  ===========
Figure              Before       KLU only     After
==================  ===========  ===========  ===========
vctl_min_v          0.517155     0.517186     0.517184
vctl_max_v          1.09830      1.09833      1.09831
drift_max_pct       4.80555      4.80629      4.80635
CPU time            66.5 s       64.1 s       41.1 s
==================  ===========  ===========  ===========

The bands chosen at ss were the same in every case (4, 2, 1 searched at
-40 C and 4, 2, 0 at 125 C).

At the other corners the figures were unchanged to the fourth digit (drift
bench, schematic): vctl 0.6682 to 0.9802 V at tt and 0.5806 to 1.0404 V at
ff, fixed-code drift 4.112 and 5.786 %, with 53.1 and 65.5 s of CPU time.
