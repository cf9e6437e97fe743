quad: attempts at the spacing and duty rows
===========================================

Three designs were run in the quad bench with 16 mismatch samples, from the
schematic, at each corner's own temperature. The spacing row (iq_error) is
3 deg and the duty row (duty_error) is 1.5 %, both the specification's.

The table below gives the worst sample of each run.

=====================================================  ===========  ===========  ===========
Attempt                                                tt           ss           ff
=====================================================  ===========  ===========  ===========
1. equal clk and clkb loads, larger first stages,      3.82 deg     14.14 deg    3.91 deg
   trim search on the sensor                           1.62 to 1.73 % over the three corners
2. ring duty servo, new duty trim, faster sensor,      4.26 deg     4.08 deg     2.74 deg
   small third buffer stage (3.3/1.2 um)               0.99 %       1.74 %       0.91 %
3. third stage 6.6/2.4 um at L = 0.3 um, second        3.17 deg     3.81 deg     not run
   stage 3.6/5.0 um (p/n)                              0.81 %       0.88 %
=====================================================  ===========  ===========  ===========

In the third attempt one sample of 16 missed 3 deg at tt, and one of 14 at ss.
At ss, samples 2 and 13 gave no figure, because the trimmed record held fewer
than 12 rising edges of I (build/quad3/ss), so the ss row is not met either.
The runs took 22.7 and 26.7 minutes of CPU time for 17 runs at tt and ss.

In benches/obuf.sp the third attempt lowered the I minus Q high time sigma at
tt from 7.7 to 5.3 ps over 16 samples, and the buffer's added high time from
18.3 to 9.8 ps at tt, 6.4 to -11.5 ps at ss and 15.6 to 4.7 ps at ff. The
spine-end duty is 49.36 %, 49.50 % and 48.74 %. Four buffers draw 1.61 mW at
tt against 1.48 mW before. A first stage at L = 0.25 um cut the sigma to
4.4 ps but added 24 ps of high time and was not kept.

The third design stays. The best figures are 3.17 deg at tt and 3.81 deg at ss
for the spacing row, which stays open, and 0.81 % at tt and 0.88 % at ss for
the duty row, which is met at tt and not measured in two ss samples.

A whole sign-off run after the quad bench's ring was started inside the bias's
bypass (see the note on the ring-start lift in the whole-loop decks), with the
divide-by-2's ordered reset release, measured every sample at every corner.
The spacing row reads 3.34 deg at tt, 4.35 deg at ss and 3.15 deg at ff (1, 2
and 1 of 16 samples over 3 deg, sample 6 the worst at each corner), and the
duty row 0.83 %, 0.96 % and 1.37 %, which meets it. The spacing row stays open
with those best figures.

Settled trim
------------

The bench was then rebuilt to trim as the chip does, on a part settled at
1000 MHz on the band the search would choose, with the search's waits taken
from the averagers' time constant and the single-code tracking that follows
(see the notes on the settled start and on decision settling). The cells
were those of the signed run. The 16-sample runs at tt, ss and ff, from the
schematic at each corner's own temperature, read as follows. The runs
predate the recount after a vctl move over 30 mV, and ss sample 4 ran at
1007.4 MHz after a single 0.17 V move. A rerun of ss samples 1 to 4 with the
recount counted sample 4 three times and ran it at 1002.8 MHz (0.28 %),
with 3.38 deg of spacing error, and left samples 1 to 3 as before.

=====================================================  ===========  ===========  ===========
Row                                                    tt           ss           ff
=====================================================  ===========  ===========  ===========
iq_error, worst of 16                                  3.42 deg     3.80 deg     2.78 deg
samples over 3 deg                                     2            4            0
iq_error_untrimmed, worst                              4.08 deg     4.76 deg     4.43 deg
duty_error, worst                                      0.86 %       1.02 %       1.32 %
quad_frequency, worst                                  0.25 %       0.74 %       0.29 %
quad_drift                                             1.53 deg     2.13 deg     2.08 deg
quad_drift_frequency                                   0.45 %       0.23 %       0.26 %
=====================================================  ===========  ===========  ===========

The spacing error splits into the trim's mean, the rotation pattern and half
the I-Q high-time difference, which the bench prints for every sample, and
the comparator's turning point is printed beside them. The worst samples and
the spread over 16 samples are given below, against the architecture's
budget (trim residual 0.54 deg, pattern 0.3 deg, offset sigma 0.35 deg, half
the high-time difference sigma 0.5 deg).

==========================  ==================  ==================  ==================
Term                        tt                  ss                  ff
==========================  ==================  ==================  ==================
worst sample                4: 3.42 deg         12: 3.80 deg        4: 2.78 deg
mean after trim             -1.42 deg           2.12 deg            -1.39 deg
pattern over the mean       1.05 deg            1.02 deg            0.90 deg
half high-time difference   0.97 deg            0.80 deg            0.75 deg
turning point               -1.27 deg           1.94 deg            -1.24 deg
mean, sigma                 0.94 deg            0.98 deg            0.79 deg
turning point, sigma        0.81 deg            0.89 deg            0.68 deg
pattern, range              0.76 to 1.12 deg    0.93 to 1.18 deg    0.69 to 1.62 deg
half high-time, sigma       0.62 deg            0.73 deg            0.44 deg
==========================  ==================  ==================  ==================

The spacing row stays open at tt and ss on the sensor's offset (R50), the
rotation pattern (R44) and the high-time difference (R48).

Those runs used the earlier divide-by-2, former and sensor. With the C²MOS
divide-by-2, the former's phase inverters and the resized sensor, the same
bench (phases started at their reset levels, 16 samples a corner, signoff
sim, schematic) meets the row at every corner.

==========================  ==================  ==================  ==================
Term                        tt                  ss                  ff
==========================  ==================  ==================  ==================
worst sample                12: 1.72 deg        16: 1.91 deg        13: 1.87 deg
mean, worst                 1.26 deg            1.35 deg            1.21 deg
mean, sigma                 0.68 deg            0.76 deg            0.58 deg
turning point, sigma        0.52 deg            0.62 deg            0.45 deg
pattern, range              0.07 to 0.54 deg    0.03 to 0.25 deg    0.23 to 0.53 deg
half high-time, sigma       0.34 deg            0.43 deg            0.28 deg
==========================  ==================  ==================  ==================

The phase inverters took the pattern from about 1 deg to 0.25 deg or less at
ss, but it still reaches 0.54 deg at tt and 0.53 deg at ff against its 0.3 deg.
The mean after trim is now the largest term, and its turning point still
varies about twice as much as the sensor bench's decision offset.
