dtrim: centre and speed with the ring as driver
===============================================

Driven by the ring instead of a 60 ps pulse, the duty trim gave 43.1 % duty
at code 32 (dtrim bench, tt), and at band 0 with vctl at vdd (1593 MHz at
the time) clk stopped at 36 of the 64 codes. The ring's own duty was 44.6 %
at tt, 50.6 % at ss and 39.9 % at ff (dtrim bench, each corner's
temperature, with the earlier ring cell), which the trim's centre had not allowed
for.

Close to 1.45 GHz the trimmed node stalled near 1 V at the upper codes and
never switched the offset stage, because all six bits loaded that one node.
An assist pfet from the offset stage (MPA) did not cure it on its own. Bits 4
and 5 now load the split node, which rises on the same edge, so no node
carries the whole range. The fixed offset that centres code 32 was a single
slow pull-up, which itself failed at 1.45 GHz once it was slow enough. It is
now spread over two lag inverters (slow fall, then slow rise) after the
offset stage. With these changes every code passed at 1458 MHz at tt and at
1149 MHz at ss 125 C (dtrim bench, band 0, vctl at vdd, lag devices
0.42/0.3 um). The ring's duty later rose by about 5 % at every corner, the lag
devices were lengthened to 0.33 um to re-centre code 32, and the fast-clock
results of the final cell are in dtrim-fast-short-pulse.
