Averager speed, ripple and the pair's kick
==========================================

The quad bench must wait for the averagers before every trim decision, and
with the two-section averager (24 kOhm with 400 fF, 100 kOhm with 100 fF, slow
pole near 22 ns) a decision settled to 0.1 deg needed up to 100 ns after each
code step. Three faster versions were run in benches/qsense.sp, with the
comparator clocked as the logic clocks it.

Two sections with 200 fF and 20 fF settled a 3 deg step to 0.1 deg in 27 ns at
tt, but the 1 GHz ripple at the decision was +-0.12 deg at tt and +-0.23 deg at
ff, where the lower R and C filter less. That alone exceeds the 0.2 deg that
the architecture allows for ripple and settling together.

Three sections with 10 fF on the comparator input held the ripple to
+-0.10 deg at ff, but the quad bench at tt then kept code 32 with +2.4 deg of
error. When clk rises, the pair's gate charge pulled both inputs down by about
170 mV, the input pair nearly cut off, and the comparator took 2 ns to decide,
so the bench read iq_late before it had changed.

The cell now has three sections (29 kOhm with 100 fF, 29 kOhm with 60 fF,
45 kOhm with 40 fF) and keeps 40 fF on the comparator input. The ripple is
+-0.028, +-0.012 and +-0.072 deg at tt, ss and ff, and a 3 deg step settles
to 0.1 deg in 37, 55 and 25 ns. In the quad bench at tt on the same ring,
trim and divider cells, the search took the same six decisions as before and
ended at the same code.
