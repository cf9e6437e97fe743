former: ratio code read live
============================

The request gate read k straight from its pins. In divider.sp at tt, 1000 MHz, where each
ratio write lands in the middle of a feedback period, the periods after the writes to k = 4, 5
and 6 were 18.49, 19.00 and 19.52 oscillator periods instead of 18, 18.5 and 19, because the
selector cycles after the write already used the new code. A write from the logic could
therefore give one feedback period with a count between the old and the new ratio.

k now passes through a four-bit latch inside the former. The latch is open while the count
(fb, q2, q1) is 000, which is the selector cycle before fb rises, and closed for the other
seven. The request for the first cycle of a feedback period is evaluated in that cycle, so
all eight requests of a period use the same code and a write takes effect at the next
feedback boundary. A write that lands while the latch is open may take effect one period
later. In reset the count is held at 000, so the latch follows k. The same deck at tt, ss and ff
now counts every period right, the periods after each write included.
