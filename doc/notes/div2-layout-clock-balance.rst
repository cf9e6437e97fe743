div2: clocks balanced by capacitance
====================================

The I and Q high times of the drawn divide-by-2 follow the balance of clk and
clkb. The difference moves by about 2.4 ps at tt and 3.2 ps at ss for each fF
by which the two clock nets differ. A first drawing matched the clocks'
extracted capacitance instead of their lengths, and read 3.07, 5.94 and 0.67 ps
at tt, ss and ff, against 3 ps.

The clk and clkb wires are now equally long: clk's track in the release flop
is lengthened to make up for its shorter riser. That gives 0.63, 2.98 and
1.28 ps. A steady -0.75 ps of p0 against p90 at every corner comes from the
phases' coupling to the clocks, not from their own loads. Moving the risers
or putting the slave at the bottom made the difference larger. The wires
between the duty trim and the divide-by-2 need the same balance.
