div2: clk and clkb loaded unequally
===================================

The master's clock devices (16 um pfet on clk, 5 um nfet on clkb) sit in series
with its reset devices, while the slave had plain 6 um and 2 um clock devices.
clk therefore carried 18 um of gate and clkb 11 um. Fed from the duty trim, the
I and Q high times then differed by 22.9 ps at tt, because each latch switches on
its own clock edge pair and the two pairs arrived with different slopes.

The slave now mirrors the master's stack: an always-on pfet (gate at vss) and
an always-on nfet (gate at vdd) take the place of the reset devices, and its
clock devices match the master's. clk and clkb each see the same pfet and nfet
gate. Both clock pfets and their series partners were then raised to 24 um to
bring the rise of each phase closer to its fall (see div2-duty-corners). The
splitter in the duty trim was resized for the heavier, now equal load (see
dtrim-splitter-skew).
