dtrim: step readings scattered by the time step
===============================================

The dtrim bench at a 20 ps time step gave steps of -7.0 to +10.9 ps at tt,
-40 C for the cell as it then stood (largest 7.00 ps at tt in the sign-off
run). A copy of the bench at a 5 ps time step gave 1.75 to 2.75 ps for the same
cell, so most of the old scatter was numerical. Reading the means of clk and osc
over whole periods in place of edge crossings did not help at 20 ps (-5.6 to
+9.2 ps), and neither did trtol=1 or reltol=1e-4. At 10 ps the new cell still
scattered by about 0.4 ps at ff, -40 C.

The bench now runs at 5 ps and reads each code on one clk pulse, less the high
time of the osc pulse that launched it, which also removes the ring's drift
from the reading. The divide-by-2 bench runs at 5 ps for the same reason.
