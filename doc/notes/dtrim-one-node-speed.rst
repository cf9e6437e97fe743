dtrim: one trimmed node too slow at the fastest clock
=====================================================

A first version put all 63 units of load on one node, with a fixed 31-unit copy
on the other edge to centre the range. From an ideal source, clk stopped at codes
0 to 8 at 2.3 GHz at ff and codes 0 to 7 at 1.4 GHz at ss, -40 C. Part of it
was a receiver too small for the buffer after it, and with that mended codes 0
to 3 still failed at 2.3 GHz, where the loaded node took about 150 ps to reach
the receiver's threshold and the pulse left after it was too narrow for the
following stages. The code now moves load
between two nodes, each of which carries at most 63 half-size steps, and the
same runs passed every code. With the ring as driver, dtrim_speed passes every
code at both temperature ends of every corner.
