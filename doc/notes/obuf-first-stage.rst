obuf: first stage too small for matching
========================================

Over 16 mismatch samples at ss in the obuf bench, the buffer alone moved the
output duty by -0.53 % on average with a spread of about 0.6 % (one sample
-2.29 %), while the divide-by-2 phase itself spread by only 0.17 %. The first
stage (1.1/0.42 um) drove the second with a deliberately slow falling edge,
which turns threshold mismatch in the later stages into time.

The first stage is now 3.3/1.26 um and the second 6.3/2.2 um, with the third
at 14/5.4 um. The p/n ratios of stages 2 and 3 were then set so that the
buffer lengthens the high time by about 11 ps at tt, which cancels most of the
divide-by-2's own offset (see div2-duty-corners). In the obuf bench the output
duty is 49.5 % at tt, 51.0 % at ss and 49.0 % at ff. Four buffers draw
1.65 mW at tt and 500 MHz against 1.49 mW before (1.3 mW planned), so the
power item stays open.
