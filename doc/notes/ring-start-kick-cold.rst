Ring and drift benches: start kick at -40 C
===========================================

The ring and drift benches start each transient from the operating point, in
which the three ring stages sit at their metastable point. A copy of the ring
bench that printed the rail and i_osc in every window (ss, -40 C, schematic)
read the rail at 0.213 V at the start and 0.668 V once the ring ran at
0.45 V. The 0.45 V rise couples through the 75 um tail's gate into i_osc,
which stood at 0.8523 V in the operating point, 0.8718 V in the first window
(40 ns) and 0.8695 V at 415 ns. The bias filter takes microseconds to bring
it back, so every reading of that bench ran on a tail current about 2 %
high.

1. Settled start
----------------

A second copy started with ring1 low and the rail at its running level,
which a 10 ns probe run at band 0 and 0.45 V read (0.682 V). i_osc then
stayed within 0.3 mV of its operating point for the whole group. The band
table read lower, as the table shows (ring bench, schematic, settled copy
against the bench as it stands, reading from 12 ns).

================  ====================  ====================
Corner            Band 0, 0.85 V        Band 15, 0.45 V
================  ====================  ====================
ss, -40 C         1082.0 to 1041.7 MHz  389.6 to 368.8 MHz
ss, 125 C         1033.2 to 1031.8 MHz  427.6 to 423.8 MHz
================  ====================  ====================

At -40 C the bench therefore reads the ring 4 to 5 % fast, well beyond the
0.8 % that the note on the filter kick gives at tt, and at 125 C 0.1 to
0.9 %. The drift bench with the same start at ss read its least and largest
vctl at 0.707 and 1.012 V (0.517 and 1.098 V as it stands), because the
-40 C side moved by one band. The model bench with the start in its sweep
and end runs read its least bandwidth at ss at 1.649 MHz (1.787 MHz) and its
drift margin at 2.04 % (1.54 %).

2. Why it is not in the benches yet
-----------------------------------

The settled copy is not clean. Started 12 ns before its first reading, its
0.45 V column changed by up to 1.2 % between two runs that differed only in
the duty servo's starting level (vdcc from the operating point or 1.017 V),
while the other columns agreed within 0.05 %. Started 30 ns before, the first
band of every group read about 1 % above the others against its own 0.65 V
entry (ratio 0.961 against 0.951). The cause of that slow speed-up in the
first band of a group is not found. The benches keep their start from the
operating point until it is, and their figures at -40 C carry the error
above. The worst cases of the band range rows lie at 125 C, where it is below
1 %, but it moves the drift rows by more than their margins, so the ring,
drift and model tables, and the quad bench's constants taken from them,
should be read again once the start is settled.
