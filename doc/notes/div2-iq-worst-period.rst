div2: worst-period I and Q high times at ss
===========================================

div2_iq_high now takes the I minus Q high time of each of 10 output periods at
the spine ends, with the selector, former and counter running at k = 8, and
judges the worst. With the C2MOS cell the div2 bench reads 1.31, 3.44 and
2.49 ps at tt, ss and ff (schematic, nominal, each corner's own temperature),
so the row misses at ss.

At ss the ten differences repeat a five-period pattern between -0.45 and
-3.44 ps (mean -1.99 ps). The same run at k = 0 (kcode = 0) reads -1.30 ps in
every period, of which -0.75 ps is already present at the divide-by-2 outputs.
The worst period is therefore made of two terms:

=====================================================  ==========
Term                                                   ss (ps)
=====================================================  ==========
static difference, k = 0                               -1.30
rotation pattern at k = 8, worst period over k = 0     -2.14
worst period                                           -3.44
=====================================================  ==========

The rotation term is the pattern that the former's phase loads cause as the
selection moves. The earlier cell in the same bench read 4.21 ps with a pattern
4.78 ps wide, against 2.99 ps now, because its phase edges were slower at ss.
In the atilt-quad architecture (section 6) the former takes the phases
through input inverters of equal size, which removes that term. The static
term alone would leave 1.7 ps of margin, provided those inverters load the four
phases alike.
