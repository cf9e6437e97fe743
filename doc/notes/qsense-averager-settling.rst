Averager sections slower than drawn
===================================

The first averager had 30 kOhm with 500 fF and 60 kOhm with 250 fF, drawn as
15 ns a section. In benches/qsense.sp at tt the 3 degree step still missed
its final value by 0.078 degree after 160 ns, and the tail decayed with a
39 ns time constant. The gate's own output resistance (a few kOhm in series
with R1), the comparator pair's gate capacitance on C2 and the coupling of
the two sections slow the dominant pole well past the drawn values, and at
ss (higher R and C) the 0.1 degree limit would have been missed. R2 was
raised to 100 kOhm so that the second section loads the first less, and the
caps were cut to 400 fF and 100 fF. The slow pole is now near 23 ns, the step
settles within 0.1 degree in 79 ns at tt, and the ripple at the decision
instant rose to 0.78 mV peak to peak (0.017 degree either side), which is
far inside the 0.3 degree allowance.
