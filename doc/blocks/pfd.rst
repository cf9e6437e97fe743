PFD: tri-state NAND phase-frequency detector
============================================

1. Design
---------

Two static flip-flops of the nine-gate NAND type, one for ref and one for fb, share a delayed
reset. Each input drives a small inverter, so the flip-flops act on rising edges. On each side
an edge gate NAND(inb, q) rises on the input edge, and a three-input state gate
NAND(edge, arm, rstb) then pulls the state node q low. The state node holds the edge gate high,
so the output stays asserted when the input falls again. An arm latch of two NAND gates is
cleared by the reset and is set again only while the input is low, so one input edge asserts the
output once. Every node is driven at all times and the state holds for any length of time, for
example while the divider is held in reset and fb is stopped.

When up and dn are both high, NAND(up, dn) starts the reset. Two inverters delay it, and rstb
clears both state nodes and both arm latches. rstb stays low until the first output has fallen
and that fall has passed the NAND and both delay inverters, five stages in all, while the arm
latches need two. The overlap of up and dn is also five stages, about 200 ps, so both pump
switches are fully on for every phase error and the detector has no dead zone.

up and dn are driven by one inverter from their state nodes. upb and dnb pass through a light
inverter and a driver, sized so that the two-stage path matches the one-stage path within a few
picoseconds on both edges. The pump switches (upb, dn) get the stronger drivers.

The cell holds 60 transistors: 4 in the input inverters, 36 in the two flip-flops, 12 in the
output drivers and 8 in the reset NAND and its delay.

2. Ports
--------

The ports are listed below in netlist order.

====== ========= ==================================================
Port   Direction Function
====== ========= ==================================================
vdd    supply    1.8 V (vddd domain)
vss    supply    ground
ref    input     50 MHz reference, rising edges compared
fb     input     divider output, rising edges compared
up     output    high while ref leads, drives the pump dummy
upb    output    complement of up, drives the pump up switch
dn     output    high while fb leads, drives the pump down switch
dnb    output    complement of dn, drives the pump dummy
====== ========= ==================================================

3. Results at tt
----------------

benches/pfd.sp feeds ref and fb at 50 MHz through 200 Ohm with 50 ps edges and loads each
detector with the pump's switch and dummy gates plus 3 fF per output. Three detectors see fb
aligned, 1 ns late and 1 ns early, and widths are taken at half supply in the third cycle. The
late detector then has fb stopped for 1 us while ref keeps running, after which fb restarts
with the same 1 ns lag. The figures printed by the testbench are given below.

================= ======= ================================================
Figure            Value   Definition
================= ======= ================================================
reset_ps          198.1   overlap of up and dn, aligned inputs
up_ns_lag         1.189   up width, fb 1 ns late
dn_ns_lag         0.195   dn width, fb 1 ns late
up_ns_lead        0.198   up width, fb 1 ns early
dn_ns_lead        1.210   dn width, fb 1 ns early
upb_skew_ps       2.37    mean delay of upb after up, both edges
dnb_skew_ps       2.49    mean delay of dnb after dn, both edges
hold_up_min_v     1.799   lowest up over the 1 us with fb stopped
hold_dn_max_v     0.00003 highest dn over the same interval
hold_release_ps   449     first fb edge after the gap to the fall of up
hold_up_ns_after  1.201   up width in the next cycle
================= ======= ================================================

The run took 71 s of CPU time. The upb edges are 0.9 ps (rising up) and 3.8 ps (falling up)
behind up, and the dnb edges 2.7 ps and 2.2 ps behind dn.

benches/cp.sp drives the pump from this cell with vctl held at 0.85 V. It gives 30.0 fC per
cycle for fb 1 ns late (40.3 fC ideal) and 0.9 fC for aligned inputs, against 30.7 fC and
-1.1 fC with the earlier dynamic detector. The aligned charge is a static phase offset of about
22 ps at 40 uA.

4. Limits
---------

Only tt has been simulated. The reset pulse must stay within 150 to 300 ps at ss and ff. The
198 ps at tt allows the gates to run up to 1.5 times slower at ss and 1.3 times faster at ff,
which is still to be confirmed.

The cell holds 60 transistors, four more than planned, because the pass gates of a 56-transistor
version shifted the pump charge (see the note on output drive).
