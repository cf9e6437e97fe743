div2: loop built without its inversion
======================================

In the first divider run (divider.sp, tt, k = 0, 1000 MHz) all four phases stopped one clock
period after reset and stayed at p0 = p90 = 1. The slave had been wired to copy the master
instead of its complement, so the two latches formed a plain register loop with no
inversion. The slave's data pair was swapped, so p0 now follows p270 while clk is high, and
the chain divides by two.
