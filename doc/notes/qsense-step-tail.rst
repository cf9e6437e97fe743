Step error left at the decision at ff
=====================================

In mode 1 of benches/qsense.sp a 3 deg step of Q, made as a clock pulse ends,
is followed to the next decision 140 ns later and compared with the static
+3 deg case. With the cell's present sizes the difference of the averages
comes within 0.3 deg of its final value on a slow time constant of 9.5, 13.4
and 6.6 ns at tt, ss and ff, yet at the decision it still differs from the
static case by 0.018, 0.039 and 0.104 deg (`signoff sim
signoff/atilt_quad.toml qsense --corner C --samples 0 --at mode=1`,
schematic, nominal). Together with the ripple at the decision (+-0.086 deg at
ff) that is 0.19 deg of the 0.2 deg that the I/Q budget allows for ripple and
settling.

The comparator pulse before the step is not the cause: with that pulse moved
to the decision itself (`--at tkick=230n`, ff) the error is 0.101 deg. The
static case is settled, because reading it at 230 ns instead of 150 ns
(`--at tread=230n`, ff) gives the same difference to 1 uV. A scratch copy of
the deck that probed the cell's inner nodes at the decision, ff, showed the
StrongARM's tail node 12.5 mV lower after the step than in the static case,
with every other node of the comparator within 0.1 mV. While clk is low the
tail floats and follows the higher input through the pair's subthreshold
current, which is slowest at -40 C, and the pair's gate charge moves with
it, so the tail is the likely path of the slow part. It was not confirmed by
a change to the cell. A tail held at a fixed level while clk is low would
remove the floating node, at the cost of a larger kick at every decision, and
the averager was not made faster while this stands.
