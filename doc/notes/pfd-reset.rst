PFD reset pulse too long
========================

The first cut of the static NAND detector in benches/pfd.sp at tt gave a reset pulse of 441 ps
and an up to upb skew of -38 ps. Its upb was taken from the active-low state node through an
always-on pass gate, so the state node carried the 8 um pump switch as well as its own gates.
With a 0.84 um reset pfet the state node took 230 ps to rise after the reset fell, and the reset
driver itself needed 90 ps for its four loads. A 4 to 5 um reset pfet in each state gate, a 3 um
nfet stack for the set edge, a 3.5 um pull-down in the last delay inverter and a 2 um stack in
the reset NAND brought the pulse to 202 ps. The pass gate was later removed from the cell for
the reason given in the note on output drive.
