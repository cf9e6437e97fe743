Ring and drift benches: one start for many readings
===================================================

The ring bench ran one transient a band, each started from the operating point
and read from 40 ns on, with 15 ns after each of its four vctl steps. At ss it
took 130 s (125 °C) and 150 s (-40 °C) of wall time a run, and the drift bench,
which started a transient for every band it searched, 246 s. Most of that was
spent starting the ring 16 or 38 times a run.

The ring bench now starts once for each group of four bands. In a group, vctl
takes its five points in turn and the bands are switched at each point, 3 ns
before a reading, so that the start and the vctl steps are shared by four
bands. Each window holds seven and a half periods of an estimate from the
bands already read, six of which are timed, and the time step of each group
follows the previous group's fastest point. The drift bench reads its search side and its lock side in one
transient each in the same way.

Duty servo after a band switch
------------------------------

The first version read the duty at 0.85 V over windows of 20 ns after each band
switch. At ss, -40 °C the osc duty of bands 1 to 3 came out 0.25 to 0.47 %
below the previous bench (49.25 against 49.72 % in band 1), while the first
band of each group, read 35 ns after a vctl step, agreed within 0.1 %. The
servo settles more slowly after a band switch at -40 °C. With 35 ns windows
bands 1 and 3 read 49.45 and 49.43 %, and with 60 ns 49.41 and 49.40 %, while
band 2 read 49.45 and 49.72 % in those two runs, which is the scatter of a duty
read over three periods. Every 0.85 V window now lasts at least 30 ns after
its reading starts, 33 ns after a band switch.

Comparison at ss
----------------

The figures of the ring bench at ss before and after are given below (ring
bench, ss, schematic, `--at temp=-40` and 125 °C).

========================= ================= ================= ================= =================
Figure                    -40 °C, before    -40 °C, after     125 °C, before    125 °C, after
========================= ================= ================= ================= =================
fmin_mhz                  390.19            389.58            428.26            427.62
fmax_mhz                  1197.84           1196.03           1117.49           1118.37
overlap_pct               9.842             9.578             8.171             8.342
osc_duty_error_pct        0.879             0.818             0.762             0.622
kvco_min_pct_per_v        21.12             21.11             19.04             18.93
kvco_max_pct_per_v        28.74             29.17             22.35             22.44
i_ring_ua                 328.1             328.3             368.6             368.2
time points               117726            65329             111738            62690
========================= ================= ================= ================= =================

Every entry of the band table moved by 0.45 % or less, 0.14 % lower on average
at -40 °C and 0.02 % at 125 °C. The ring's frequency still falls by about
0.15 % in the first few hundred nanoseconds after a start from the operating
point, as the filtered tail gate loses the kick of the start: a copy of the run
at -40 °C that began reading 160 ns later read bands 0 to 7 a further 0.10 to
0.19 % lower. The previous bench read every band 40 to 215 ns after its own
start and this one reads a group over about 600 ns, which accounts for the
shift. Both stand about 0.8 % above the ring with a settled tail gate (see
the note on the filter kick), which is the larger error of the two.

The drift bench at ss moved its least vctl from 0.5226 to 0.5172 V, its largest
from 1.1008 to 1.0983 V and its largest fixed-code drift from 4.73 to 4.81 %
(drift bench, ss, schematic), with 56407 time points against 216727. The least
vctl is band 0 at -40 °C near 0.45 V, where about 210 MHz per V turns a 0.1 %
difference in the frequency read into 5 mV. With eight periods timed it had
read 0.5241 V.

Groups of eight bands gave no shorter run (69.7 against 67.8 thousand time
points at ss, -40 °C), because the step of a group must follow its fastest band.
Reading four periods in place of eight moved the least local gain at ss,
125 °C from 19.04 to 17.14 % per V, while six gave 18.93 % per V, so six are
timed.
