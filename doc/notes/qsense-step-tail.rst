Step error at ff from the bench's time step
===========================================

In mode 1 of benches/qsense.sp a 3 deg step of Q, made as a clock pulse ends,
is followed to the next decision 140 ns later and compared with the static
+3 deg case. With a largest time step of 20 ps the step still differed from
the static case by 0.018, 0.039 and 0.104 deg at the decision at tt, ss and
ff (`signoff sim signoff/atilt_quad.toml qsense --corner C --samples 0 --at
mode=1`, schematic, nominal). At ff the difference passed the static value
near 120 ns, overshot it by 2.3 mV near 150 ns and then hardly moved, which
no RC ladder does.

Neither the comparator pulse before the step (moved to the decision with
`--at tkick=230n`: 0.101 deg) nor the static case's settling (read at 230 ns
with `--at tread=230n`: the same to 1 uV) was the cause, and a scratch
netlist that held the comparator's floating tail at vdd while clk is low left
the error at 0.101 deg. With a largest time step of 5 ps (`--at step=5p`) the
error fell to 0.002 deg at ff, so it was the integration of the 60 ps source
ramps, not the cell.

Mode 1 now runs at 5 ps, and its step settles to 0.1 deg in 38, 52 and 28 ns
at tt, ss and ff. The offset ramp keeps 20 ps, because at 5 ps its 16 samples at
tt gave a sigma of 0.241 deg against 0.237 deg (`--samples 16 --at
step=5p`).
