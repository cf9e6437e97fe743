Output stage p/n ratio for equal spine edges
============================================

The first cut of the buffer used a p/n width ratio near 2.2 in every stage
(output stage 18/8 um). In benches/obuf.sp at tt the spine end showed a rise
of 113 ps against a fall of 80 ps, and the output duty was 0.7 % short of
the input duty. The pfet in the output stage is weaker than the 2.2 ratio
assumes once the spine's series resistance and the slow stage-3 edge are
included. The output stage was widened to 36/10.6 um (ratio near 3.4), stage
3 to 8.5/3.5 um, and the stage-1 nfet was cut to 0.42 um to balance the two
propagation delays. The same deck then gave 68 ps rise, 69 ps fall and 1.3
ps of delay skew.
