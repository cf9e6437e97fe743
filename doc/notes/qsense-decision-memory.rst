Comparator decision memory from the SR latch's load
===================================================

1. Cause
--------

The StrongARM's outputs out_late and out_early fed a NAND SR latch directly.
Each output drove the gates of one pfet and of the upper nfet in a two-nfet
stack of the latch. Where the latch held late, the lower nfet under out_late
was off, so the upper device's source floated near its gate voltage less a
threshold and its channel was barely formed. Under out_early the lower nfet was
on, its source was grounded and the full channel charge hung on the output.
The output that had won the last decision was therefore loaded less and fell
faster again, so the comparator favoured its last decision. The output whose
latch side had to flip also carried the Miller charge of its NAND's rising
output, while a repeated decision switched nothing.

In the quad bench this showed as a trim that tracked 1 to 3 codes after the
search, with the decision turning later after an early decision than after a
late one in the averagers' difference read just before cmp_clk.

2. Measurement
--------------

benches/qsense.sp now measures the memory in the same run as the offset ramp.
After the ramp, single decisions are clocked at fixed skews, with the
averagers set to their level for the skew by .ic (21.6 mV/deg, 3 % above the
sensor's gain at tt) and the SR latch set to late or early by .ic. Each
decision is clocked 2 ns after the start with a 5 ns pulse and read at the end
of the pulse, as the logic reads iq_late. The turn after a late decision is
found by bisection to 0.025 deg. The two ends of its last bracket are then
decided after an early decision. If they go the same way both turns lie within
0.025 deg and the memory reads 0, otherwise the second turn is found by
bisection too. memory_deg is the turn after an early decision less the turn
after a late one, so it is positive where the comparator repeats its last
decision.

A first version read the latch 2.5 ns after the clock edge. At ss a decision
within a few hundredths of a degree of the turn took longer than that, so the
read still found the old state and showed 0.4 to 0.7 deg of false memory in
the new cell.

3. Fix
------

Each StrongARM output now drives one inverter (n 1.0/0.15 um, p 0.5/0.15 um),
and the inverters set a NOR latch (pfets 2.0/0.15 um in series, nfets
1.0/0.15 um). Both StrongARM outputs are reset high, so during every decision
each inverter input sees a conducting nfet with grounded source and drain and
an off pfet, whatever the latch holds. The inverters load each output with
1.5 um of gate against 2.0 um before. Their threshold lies near 0.7 V, below
the lowest dip of the losing output, which the bench's mode 1 reads near the
null (loser_min_v 0.92 V at tt, ss and ff, while both set lines together rise
to at most 0.036 V). In each NOR the set input is on the rail side of the
pfet stack. iq_late keeps its meaning, polarity and port position, and
follows out_late through three gates instead of one, well inside the 5 ns
high time of cmp_clk after which the logic reads it. The cell now holds 43
transistors.

4. Runs
-------

All figures are from the schematic, with the sensor bench run through the
sign-off command (`signoff sim signoff/atilt_quad.toml qsense --corner C`,
16 mismatch samples, nominal temperature of each corner). The before figures
come from the same bench on the former cell. The memory by corner is given
below as the range over the 16 samples.

==========  ==================  ==================
Corner      Before (deg)        After (deg)
==========  ==================  ==================
tt          0.638 to 0.663      0 in every sample
ss          0.538 to 0.563      0 in every sample
ff          0.713 to 0.738      0 in every sample
==========  ==================  ==================

A zero means both turns lie in one 0.025 deg bracket.

The decision offset of the ramp is compared below (sigma and mean of
offset_deg over 16 samples).

==========  ======================  ======================
Corner      Before                  After
==========  ======================  ======================
tt          0.213 deg, -0.234 deg   0.248 deg, -0.188 deg
ss          0.258 deg, -0.210 deg   0.276 deg, -0.203 deg
ff          0.194 deg, -0.266 deg   0.187 deg, -0.282 deg
==========  ======================  ======================

The ramp decides every 0.25 deg and places each turn halfway between two
decisions, so offset_deg moves in steps of 0.125 deg and its sigma over 16
samples moves by a few hundredths where a few samples change step. The memory
had widened the hysteresis between the upward and the downward turn, which
cancels in their mean. Without it lag_deg fell from 0.65 to 0.78 deg to
0.28 to 0.40 deg at tt. The comparator's own offset, read as the mean of the
two static turns of the memory runs on the same seeds, has a sigma of 0.127,
0.126 and 0.129 deg before and 0.123, 0.125 and 0.131 deg after at tt, ss and
ff, so the inverters added no offset of their own. At tt the ramp run four
times slower (`--at rate=0.00625`) gives a sigma of 0.231 deg before and
0.235 deg after, with means of -0.227 and -0.206 deg.

The static cases and the step of mode 1 (`--samples 0 --at mode=1`) are
unchanged to the fourth digit at tt, ss and ff: average_null_deg -0.211,
-0.162 and -0.220 deg, settle_ns 37.9, 51.9 and 27.9 ns, err_decision_deg
below 0.003 deg and p_qsense_uw 124.1, 110.9 and 140.8 uW. The pair and its
nodes are unchanged, so the kick on the averagers is the same, and the step
case, which includes a decision 20 ns after the step, reads the same error.

With the memory gone the turns of the 48 samples lie between -1.08 and
+0.73 deg, so the ramp now stops at +1.45 deg and ends at -1.70 deg, one
decision less at either end, which keeps 0.73 and 0.63 deg beyond the
outermost turns and every decision at its former skew. The after figures
above come from this shorter ramp. Against the same bench with the former
ends, one ff sample turned one decision later on the way down, and every
other sample read the same offset to 0.0002 deg.

The memory runs cost more than the shorter ramp saves. The nominal run at tt
took 11.8 s of CPU against 7.3 s for the bench and cell before the change,
both run side by side while other simulations shared the machine, so the 48
runs of the offset row take about 3.6 CPU-minutes more. The 16 samples took
172, 168 and 164 s of CPU at tt, ss and ff (88, 87 and 83 s of wall time at
two runs at a time).
