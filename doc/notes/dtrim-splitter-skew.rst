dtrim: splitter skew with the heavier divide-by-2 load
======================================================

Once clk and clkb carried the divide-by-2's equal 29 um of gate, the dtrim
bench (ring drive, div2 load, tt) showed the clk rising crossing 22.3 ps after
the clkb falling one and the falling crossing 37.1 ps before the rising one.
The drivers (2.6/1.0 and 2.0/1.0 um) were sized for the old 18 and 11 um.

Both drivers are now 6/3 um, the pass gate 1.2/1.2 um and the cross pair
1.0/0.5 um. The first clkb inverter sets the balance between the two paths.
At 2.6/1.1 um it made clkb lead (I high 26 ps longer than Q in the quad bench
at tt), and at 2.0/0.84 um the div2 bench gave I minus Q of -2.6, -10.7 and
-5.9 ps at tt, ss and ff. It is now 2.12/0.89 um.
