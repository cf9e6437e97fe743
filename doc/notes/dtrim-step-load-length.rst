dtrim: trim step above 3 ps at ss, first attempt
================================================

The dtrim bench with the ring as driver and the divide-by-2 as load gave a
mean step of 3.18 ps at tt with the 0.42 um load length, and the architecture
asks for 3 ps at most at every corner. The review had seen 3.97 ps mean and
5.37 ps largest at ss.

All six loads were shortened to 0.32 um, and bits 4 and 5 were widened to
6.85 and 14.7 um to restore binary weights. The dtrim bench then gave a mean
step of 2.41 ps and a largest of 3.16 ps at tt, and 3.07 ps mean and 5.35 ps
largest at ss (125 C), where the step from code 31 to 32 was the largest.
The range was -75.9 to +76.3 ps at tt. The limit was not met, and the top
codes also stopped clk at the fastest clock (see dtrim-ring-drive).
