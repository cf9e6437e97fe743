dtrim: large bits heavier than binary
=====================================

With the gate loads of one bank driven straight from t0 to t5 (1 kOhm in the
bench, as from the logic), a scratch deck with an ideal 1 GHz source at ss gave
steps of 1.9 to 2.4 ps inside each group but 2.64 ps where bit 4 turns on, and the
step at the bit 5 boundary moved from -0.6 to +0.25 of a step between ff and
ss at -40 C. With the lines driven through 100 Ohm the bit 5 step fell from 2.0
to 0.77 ps. The slow node couples charge into the gates it loads, and a larger
bit's line recovers more slowly through the same resistance, so the weights
depended on the driver and on the corner. Decoupling capacitors on the lines
reduced the effect but slowed the lines to hundreds of picoseconds.

Each load gate now has its own inverter, scaled with its bit, so every gate
recovers at the same rate. The same scratch deck then gave 2.05 to 2.30 ps at
ss, -40 C and 1.20 to 1.45 ps at ff.
