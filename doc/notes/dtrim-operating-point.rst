dtrim: operating point lost at ff, -40 C
========================================

After the ring gained its duty servo, the dtrim bench at ff, -40 C failed gmin
and source stepping and then stalled in the transient operating point until the
5 minute limit. A scratch operating-point deck showed the earlier cell
converging and the new cell failing at that corner. The servo holds osc at half
the supply at the operating point, which was the trip point of the new cell's
3/1.5 um input stage, and the long inverter chain behind it stayed in its
high-gain region. The input stage and its copy are now 2/2 um with a low trip
point, the chain settles to the rails at the operating point, and the
operating point converges at ff, -40 C.
