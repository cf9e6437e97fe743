Bias: ring tail gate held to the bias's ground
==============================================

The design review (R37) found that the ring's fixed tail takes its gate from
i_osc, which CF (1.2 pF) held to the bias's vss, while the tail's source sits
on the ring's vss. A difference between the two grounds at the reference
frequency therefore reached the tail's gate-source voltage almost whole and
frequency-modulated the ring.

A trace deck at tt, 27 °C (bias and ring from the schematic, band 4 at
vctl 0.85 V, 4 mV peak at 50 MHz on the bias's vss) measured a deviation of
6.9 MHz at 973 MHz, which gives reference sidebands near -29 dBc at clk_i,
above the specification's -35 dBc. In the bias bench the tail current moved
0.23 to 0.34 % per mV of 50 MHz ground difference over the corners and
temperature ends.

The review proposed sending a current to the ring, with the replica MR and
the filter inside the ring. The start-up bypass across RF and its timer would
then have to move into the ring as well, and the ring has no enable port, so
the smaller change was taken: CF is placed in the ring cell beside the fixed
tail, on the ring's own vss, and RF, MR, the bypass and the timer stay in the
bias. RF (3.3 MOhm) then isolates the gate from the bias's ground above the
filter corner. Ports and their order are unchanged, and in every deck where
both cells share one ground the netlist is electrically the same, so bands and
vctl do not move (973 MHz in both forms of the trace deck).

In the same trace deck the deviation fell to 0.13 MHz, near -64 dBc at clk_i.
The bias bench now reads 0.0037 to 0.0065 % per mV, against the 0.05 % per mV
of the project row bias_ground. A static ground difference still moves the
tail current, by about 0.3 % per mV, which the loop takes up as a frequency
offset.
