Reading the averager while the comparator evaluates
===================================================

A 3 degree step in benches/qsense.sp at tt appeared to settle to a value
1.7 mV above the static +3 degree case. The static case had been averaged
over a window that spanned both clk phases. While clk is high the input
pair is strongly on and its gate charge, which depends on the gate voltage,
pulls the two averager outputs toward each other by several percent of
their difference. That charge is returned while clk is low, so the decision
at the clk rising edge is not affected at the null, but any reading that
includes the clk-high phase is low. The deck now reads every average over
the last 2 ns before a clk rising edge, and the settling samples are taken
only while clk is low.
