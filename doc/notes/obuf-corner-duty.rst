obuf: duty shift that follows the divide-by-2 across corners
============================================================

The quad bench missed the output duty row (1.62 % at tt, 1.73 % at ss and ff
over 16 samples). In benches/obuf.sp, nominal, the spine-end duty was 49.51 %
at tt, 50.99 % at ss and 48.99 % at ff. The buffer itself moved the duty by
only 0.15 to 0.18 % sigma over 16 samples at tt (2.7 to 3.3 ps of high time),
so mismatch was not the main term. The spread came from the corners: the
divide-by-2 phase is high for 971.9 ps at ff, 979.8 ps at tt and 1003.7 ps at
ss, and the buffer added 8.2, 10.5 and 16.2 ps on top, the same way. The quad
chain fed from the ring and the duty trim gave the same phase high times
within 1 ps at tt and ff.

The added high time grows from ff to ss because the nfets weaken relative to
the pfets and the even stages, the output stage above all, carry most of the
delay. A smaller third stage moves delay into the odd stages. In the same
bench a third stage of 4/1.5 um brought the ss to ff difference of the added
time from +8 to +1 ps, and 3.3/1.2 um with a second-stage pfet of 5.8 um
brought it to -8.7 ps (5.6 ps at ss, 14.3 ps at ff). The spine-end duty is now
49.83 % at tt, 50.40 % at ss and 49.25 % at ff. The smaller third stage raised
the buffer's mismatch to 4.0 and 6.4 ps sigma on I and Q.

A smaller output stage (18/5.4 um) would have met the 1.3 mW power plan, but
it made the spine edges 107 ps long and its own rise and fall drift apart over
corners, which widened the added time to 1.8 ps at ff and 20.1 ps at ss. The
output stage stays at 36/10.6 um and the buffers draw 1.48 mW at tt.

In the quad bench with 16 samples (new ring, duty trim and sensor) the duty
error was 0.99 % at tt and 1.74 % at ss, where the I and Q duty averaged
50.7 %. The chain runs about 0.5 % higher than benches/obuf.sp, so the
buffer's added high time should come down by about 10 ps, for example with a
smaller second-stage pfet, which has not been run. The slow third stage also
slowed the spine edges from 61 to 82 ps at tt and doubled the buffer's own
mismatch. Both reach the spacing error: at tt and ss the trimmed spacing
missed 3 deg in 3 and 4 of 16 samples, mostly where I and Q high times differed
by 10 to 14 ps or the sensor nulled 1.5 to 1.9 deg away from the spacing read
at the spine ends, which points at the sensor's input gates converting
threshold mismatch on the slower edges. A third stage with the same drive and
more area (longer channel, p/n rebalanced) is the next thing to try.
