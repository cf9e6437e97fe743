Ring: local gain spread over corners and the window
===================================================

The settled local gain of the first ring spanned 12.7 % per V (ss, 125 °C, band
0 at the top of the window) to 29.2 % per V (ff, -40 °C), 2.3 to 1, against the
2 to 1 that the bandwidth window allows (atilt-quad design review, R24). Two
causes shared it. The bias current rose by about 85 % from -40 to 125 °C, so the
V-to-I's fixed share of the tail current changed with temperature, and the
V-to-I's mirrors ran near cut-off at the bottom of the window.

A first bias-fed version with the new bias showed the second cause alone. In a
scratch deck at tt the segment from 0.45 to 0.65 V had 11.6 % per V against
17.6 to 21.7 % per V above it, and at ss, -40 °C 6.7 % per V. The V-to-I
transistor itself lost only 20 % of its slope there, while the tuning tail's
current step was 60 % of the others, so the pfet pair and the tail's diode were
the cause. MN5, a one-finger copy of the bias replica on i_osc, now feeds a
standing current into the V-to-I's diode, so the mirrors never start from zero.

With that and the flat bias the gain in benches/ring.sp spans 16.8 % per V (ff, 125 °C) to 28.9 %
per V (ss, -40 °C) over every band, segment, corner and temperature end, 1.7 to
1, and within one corner and temperature end no more than 1.38 to 1. What is
left falls with temperature by about a quarter, while i_cp rises by about 14 %,
so the loop gain moves less than the ring's gain alone.
