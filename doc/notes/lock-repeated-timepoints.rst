Repeated time points in the lock waveforms
==========================================

The lock measurement rejected the first behavioural run with "time does not
increase". ngspice writes a time point twice at some breakpoints (six rows in
a 2 us run), with equal times and slightly different values.

Fix: the reader keeps the later row of each repeated time point and still
fails on time that runs backwards. Both cases have tests.
