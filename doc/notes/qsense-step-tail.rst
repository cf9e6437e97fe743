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
(`--at tread=230n`, ff) gives the same difference to 1 uV. At ff the
difference after the step passes the static value near 120 ns, overshoots it
by 2.3 mV (0.11 deg) near 150 ns and then falls by only 0.08 mV in the next
70 ns, so a slow mode of a few percent of the step lies outside the RC
ladder's three poles.

A scratch copy of the deck that probed the cell's inner nodes at the
decision showed the StrongARM's tail node, which floats while clk is low,
12.5 mV lower after the step than in the static case. A scratch netlist that
held the tail at vdd while clk is low left the error at 0.101 deg, so the
tail is not the path. The source of the slow mode has not been found, and
the averager was not made faster while it stands.
