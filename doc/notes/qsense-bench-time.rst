qsense: bench run time
======================

The offset row runs the qsense bench at 16 samples at tt, ss and ff, 48 runs
in all. Each run ramps the I/Q skew up and down at 0.025 deg/ns and clocks a
decision every 10 ns, so its length is set by the span of the ramp.

1. Ramp span
------------

The ramp went from -2.4 to +2.2 deg and back to -2.2 deg, 365 ns in all. In
the 48 runs of the last sign-off run the upward turn lay between -0.03 and
+0.98 deg and the downward turn between -1.33 and -0.58 deg, so about
1.2 deg at the top and 0.9 deg at the bottom were never used. The top is now
+1.7 deg and the ramp ends at -1.95 deg (parameters hi and bottom), which
leaves 0.7 deg above the highest turn and 0.6 deg below the lowest, as much
as the first reading at 60 ns leaves below the lowest upward turn. The run is
315 ns long.

Both ends moved by whole decision steps (0.25 deg), so every decision is taken
at the same skew as before, and the offset of a sample changes only where a
decision sits on the comparator's threshold.

2. Result
---------

The table compares the two forms at ss with 16 samples (qsense bench,
schematic, `--samples 16 -j 1`, both run side by side while other simulations
shared the machine, so the CPU times are a little high).

==========================  ==============  ==============
Figure                      Before          After
==========================  ==============  ==============
offset_deg, sigma           0.2625 deg      0.2580 deg
offset_deg, range           -0.702 to       -0.694 to
                            +0.174 deg      +0.182 deg
CPU time, 16 runs           107.8 s         95.2 s
wall time, 16 runs          115 s           102 s
==========================  ==============  ==============

Every sample moved by +0.008 deg, because the pin skew that the bench reads
at the 30th cycle and adds moved from -0.026 to -0.018 deg, and samples 2 and 5 turned one decision earlier on the way up
(up_at 0.725 to 0.475 deg), which lowered the sigma by 0.005 deg.

At tt and ff with 16 samples the sigma read 0.2131 and 0.1939 deg after the
change (qsense bench, schematic), with 88.4 and 90.2 s of CPU time for 16
runs.

3. After the latch change
-------------------------

Once the comparator no longer favoured its last decision, the turns of the 48
samples lay between -1.08 and +0.73 deg, and the ramp was cut by one decision
at either end (top +1.45 deg, end -1.70 deg), so the ramp is 285 ns long.
Each run also clocks nine to fifteen single decisions that measure the
decision memory, which adds more time than the shorter ramp saves. The figures
are in the note on the comparator's decision memory.
