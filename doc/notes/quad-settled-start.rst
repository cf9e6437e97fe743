quad bench: trim decided on a ring that had not settled
=======================================================

The quad bench fixed the band and vctl at 30, 38 and 46 ns from three-cycle
counts and took its first decision at 100 ns (135 ns at ss). In the signed
run 10 of 16 ss samples ended on a band too slow, with vctl railed and the
ring at 948 to 997 MHz, and the first decision was taken while vctl stepped
by 0.4 V.

1. Cause
--------

The bench held ring1 low for the operating point. The ring's tail rail then
sat at 0.45 V, against 0.79 V while the ring runs (tt). When the ring started,
the rail rose by about 0.3 V within 2 ns and coupled through the gate of the
75 um tail device into i_osc, which jumped from 0.830 V to 0.922 V. The bias
pulls i_osc back through its diode with a time constant of about 55 ns, so the
ring ran fast for the whole start. The duty servo's output also started at
the supply and slewed for about 50 ns. A copy of the bench at a fixed band,
vctl and code, run at tt (sample 1, band 3, vctl 0.85 V), read the ring as
follows.

==========  ==========  ==========
Time        tt, 27 C    tt, -40 C
==========  ==========  ==========
10 ns       1147 MHz    1164 MHz
50 ns       1071 MHz    1081 MHz
100 ns      1033 MHz    1037 MHz
180 ns      1011 MHz    1016 MHz
==========  ==========  ==========

At ss and -40 C the same copy read 1226 MHz at 10 ns and 1119 MHz at 180 ns
on band 0. Counts taken in the first 50 ns therefore chose bands one or two
codes slow.

2. Fix
------

The tail rail, the duty servo's output and its average now start at their
running levels by initial condition. With the rail 38 mV from its running
level, i_osc moved by 1 mV and the ring read 1000.8 MHz from 40 ns on (tt,
sample 1). Each run counts the ring over the 10 ns before tprobe (25 ns),
takes the band the logic's search would choose at vmid and moves vctl to
hold 1000 MHz. A run that changes the band, or whose rail or servo started
more than 20 mV from the level it then ran at, starts again from the
corrected point, so no band or vctl step falls inside the search.

In the first runs of the new bench at tt (2 samples) and ff (2 samples) the
ring ran at 999.97 to 1001.35 MHz at the first decision and 1000.54 to
1001.69 MHz at the measurement. Sample 2 at tt ran at 983.8 MHz on the
table's start point and needed a second start (vctl 0.918 V). One ff sample
moved from band 7 to band 8.

The first count took ten cycles in the last 11 ns of the start, which a ring
below about 985 MHz does not fit. In the first 16-sample runs the count
failed in ss samples 4, 6, 8, 10 and 12 and ff sample 4, those runs kept vctl
where it was and ran at 967 to 971 MHz, and ngspice reported the failed
measure. The
count now takes eight cycles in the last 12 ns. In the same runs tt sample 13
and ff samples 10 and 12 stepped to the faster band and then back, because
the neighbouring band's ratio and the ring gain are taken from the tables,
and the start limit left them on the faster band at the slower band's vctl
(1053 to 1055 MHz). A step back to the band counted just before now compares
the two bands' own counts at vmid, as the search's last choice does, and
fixes the band.

3. Averagers at the first decision
----------------------------------

The divide-by-2 is held for 4 ns while the ring starts, and in reset the XOR
is high. In the copy above (tt, code 26 held) the averager difference decayed
with a time constant of 11.4 ns and, taken back to the release, stood at about
1.07 V, about 53 deg of spacing at 20 mV per degree. The first decision
therefore waits for a start error of 70 deg.
