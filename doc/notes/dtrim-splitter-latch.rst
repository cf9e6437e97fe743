dtrim: splitter skew over the corners
=====================================

With clk through an inverter and clkb through a pass gate and a weak latch only
on the outputs, the divide-by-2 bench gave I minus Q high times of -16.9 ps at
tt, -26.2 ps at ss and -7.8 ps at ff. The delay of the pass gate tracks that of
the inverter poorly, so no single size suits all corners. A latch (2/1 um) on
the two inputs of the drivers holds the crossings together and cut the spread
over the corners to about 3 ps. The drive in front of the splitter must
overcome that latch: a 2/1 um stage left both outputs stuck, so the last buffer is
6/3 um. With the clk inverter at 3.6/1.8 um the divide-by-2 bench gives 0.55,
-1.01 and 2.12 ps at tt, ss and ff.
