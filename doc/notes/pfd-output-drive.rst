PFD output drive and pump charge
================================

A 56-transistor version of the detector drove up and dn from one inverter on each state node and
upb and dnb through always-on pass gates from the same nodes. benches/pfd.sp at tt gave a 200 ps
reset and complements within 3.5 ps, but upb rose in 140 ps and dnb in 132 ps, because a pass
gate passes the high level weakly and the state gate had to charge the pump switch through it.
benches/cp.sp at tt then gave 28.2 fC for the 1 ns late case and -3.5 fC aligned, against
30.7 fC and -1.1 fC with the previous dynamic detector. The pass gates were replaced by a light
inverter followed by a driver, so every output now comes from an inverter and upb and dnb take
two stages against one. The up inverter was made weak enough (1.4/0.63 um) to match the two-stage
upb path. The cell grew to 60 transistors. With it cp.sp gives 30.0 fC late and 0.9 fC aligned,
and the output edges are 20 to 90 ps.
