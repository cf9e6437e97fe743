qsense: quadrature sensor
=========================

1. Design
---------

The sensor compares the I/Q spacing at the far ends of the spines with 90 deg.
An XOR of I and Q is high for the spacing and low for the rest, and an XNOR is
its dual, so the difference of their averages is zero at 90 deg and grows by
about 21 mV a degree. Inverters give the complements of i and q, so every
input sees one nfet and one pfet in each gate. The stack order in each gate is
chosen edge by edge, so that the gate delays cancel in the difference.

Each gate output is averaged by three RC sections of res_high_po and
cap_mim_m3_1: 29 kOhm with 100 fF, 29 kOhm with 60 fF, and 45 kOhm with 40 fF
and the pair's gates. The last node keeps 40 fF of its own, because the pair's
gate charge pulls a lighter node far enough down at the clock edge to slow the
decision.

A StrongARM comparator compares the two averages on the rising edge of clk and
resets while clk is low. Each of its outputs drives one inverter, and the two
inverters set a NOR latch that holds the decision while clk is low, so
iq_late is valid for a whole reference period. iq_late is high when Q lags I
by more than 90 deg, which is when the XOR average is above the XNOR average.
The inverters give both outputs the same load whatever the latch holds. A
latch on the outputs themselves loaded them by its held state and made the
comparator repeat its last decision by 0.54 to 0.74 deg (note on the
comparator's decision memory).

The devices are sized for the offset of the decision. The sizes that set it
are listed below.

=============================  ==========  ==============================
Devices                        W/L (um)    Reason
=============================  ==========  ==============================
XOR, XNOR and inverter nfets   1.0/0.15    offset, delays kept
XOR, XNOR and inverter pfets   2.0/0.15    drive matched to the nfets
StrongARM input pair           4.0/1.0     offset, kick on the 40 fF node
StrongARM latch, n and p       2.0/0.3     offset
reset switches                 0.5/0.15    precharge only
output inverters, n and p      1.0, 0.5    equal load on each output
                               /0.15
NOR latch, n and p             1.0, 2.0    holds for a reference period
                               /0.15
=============================  ==========  ==============================

The cell holds 43 transistors, 6 resistors and 6 capacitors.

2. Ports
--------

The ports are listed below in netlist order.

==========  =========  ==================================================
Port        Direction  Use
==========  =========  ==================================================
vdd, vss    supply     vdda domain
i, q        in         far ends of the I and Q spines
clk         in         comparator clock from the logic (cmp_clk)
iq_late     out        high when Q lags I by more than 90 deg
==========  =========  ==================================================

3. Testbench
------------

benches/qsense.sp drives i and q at 500 MHz from 60 ps ramps through 150 Ohm,
as the buffer's output stage, and two 25 Ohm, 100 fF spine sections, which
gives 99 ps edges (10 to 90 %) at the pins. clk comes through 1 kOhm with
200 ps edges, as from the logic. Skews are read at the sensor's pins, which
differ from the sources by less than 0.03 deg. The deck has two modes.

Mode 0 finds the skew at which the decision turns. Q's period is made longer
than I's, so the skew ramps from -2.4 to +2.2 deg at 0.025 deg/ns and back to
-2.2 deg at the same rate, with the comparator clocked every 10 ns (5 ns
high). On two samples of the first design, a ramp four times slower with the
logic's 20 ns pulses every 40 ns gave the same offsets within the ramp's 0.125
deg. The turn on each leg is taken halfway between the two decisions that
bracket it, and the mean of the rising and falling turns is the offset
(offset_deg, the skew at the pins at which iq_late turns, positive with Q
late), in which the averagers' lag cancels. A turn outside the ramp prints no
offset, so the row fails (checked with the ramp starting at +0.8 deg in a
scratch configuration). Moving Q later by a known 0.5 deg (`--at qshift=0.5`,
tt) moved the offset by -0.50 deg, and -0.7 deg moved it by +0.76 deg. One run
took 8 to 13 s of wall time, two at a time, on a machine that other
simulations shared.

After the ramp, each run of mode 0 also measures the decision memory. Single
decisions are clocked at fixed skews, with the averagers preset to their
level for the skew and the latch preset to late or to early, and each is read
at the end of the 5 ns clock pulse, as the logic reads iq_late. The turn after
a late decision is found by bisection to 0.025 deg, and the turn after an
early one from the same bracket. memory_deg is the turn after an early
decision less the turn after a late one, positive where the comparator
repeats itself, and zero where both turns lie in one bracket. A turn outside
the search prints no memory, so the row fails.

Mode 1 (`--at mode=1`) clocks the comparator as the logic does, one 20 ns
pulse every 8 reference cycles, and reads the averages over the last period
before the clock edge at fixed skews of -3, -1, 0, 1 and 3 deg. A sixth case
moves Q by 3 deg as a clock pulse ends and follows the difference, averaged
over each period, to the next decision 140 ns later.

4. Results
----------

The decision offset is judged by the row qsense_offset (sigma at most
0.35 deg over 16 mismatch samples at tt, ss and ff) and the memory by the
project's row qsense_memory (within 0.05 deg in every sample). The figures
below come from `signoff sim signoff/atilt_quad.toml qsense --corner C
--samples 16`, schematic, at each corner's own temperature, with the latch
behind inverters.

=============================  ==========  ==========  ==========
Decision offset (deg)          tt          ss          ff
=============================  ==========  ==========  ==========
sigma                          0.248       0.276       0.187
mean                           -0.19       -0.20       -0.28
memory, every sample           0           0           0
=============================  ==========  ==========  ==========

The sigma moved from 0.237, 0.263 and 0.194 deg with the former latch by a
few samples' steps of the ramp's 0.125 deg grid. The comparator's own offset,
read as the mean of the two static turns of the memory runs on the same
seeds, has a sigma of 0.123, 0.125 and 0.131 deg, against 0.127, 0.126 and
0.129 deg before, so the inverters add none of their own.

With slower and faster edges at the pins the sigma at ss stays within the row
(`--at edge=10p` gives 84 ps edges and 0.258 deg, `--at edge=170p` gives 159
ps and 0.285 deg, 16 samples each). Each turn is found to within 0.125 deg,
which adds about 0.05 deg in quadrature to the sigma. The ramp runs with a
largest time step of 20 ps, and at 5 ps the 16 samples at tt gave a sigma of
0.241 deg and a mean of -0.28 deg. The mean is systematic. Most of it is in
the averages themselves, which are equal at -0.21, -0.16 and -0.22 deg nominal
(table below), and the comparator adds little to it.

The devices that set the offset were found by scaling away the mismatch of
every device outside one group in scratch copies of the netlist (the kit's
mismatch falls with the square root of mult, which changes nothing else) and
running the same 16 seeds at ss with the ramp at 0.0125 deg/ns. The table
gives the sigma of each group alone.

=====================================  ===========
Group alone, ss, 16 samples            sigma (deg)
=====================================  ===========
XOR, XNOR and complement inverters     0.217
StrongARM input pair and tail          0.127
StrongARM latch                        0.050
reset switches, SR latch, averagers    0.000
every device                           0.275
=====================================  ===========

This split was run with the former latch on the comparator's outputs.

The gates still set most of the offset. The pair's 0.127 deg is its 2.5 mV
of sigma Vt difference over the gain, and swapping the comparator's inputs
on alternate decisions would cancel only that part and the latch's.

The static and step figures below are nominal, from mode 1
(`signoff sim signoff/atilt_quad.toml qsense --corner C --samples 0 --at
mode=1`, largest time step 5 ps), schematic, at each corner's own
temperature. One run took 48 to 49 s of wall time.

======================================  ==========  ==========  ==========
Figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
gain (mV/deg)                           20.9        20.2        21.7
skew at which the averages are equal    -0.21       -0.16       -0.22
(deg)
ripple at the decision (deg)            +-0.034     +-0.014     +-0.086
slow time constant (ns)                 9.5         13.4        6.6
3 deg step to within 0.1 deg (ns)       38          52          28
step's error at the decision (deg)      0.002       0.003       0.002
power, comparator idle (uW)             124         111         141
edge at the pins, 10 to 90 % (ps)       99          99          99
======================================  ==========  ==========  ==========

The slow time constant is read on the tail of the 3 deg step, between 0.3
and 0.03 deg from its final value. The settling time and the error at the
decision compare the step with the static +3 deg case. The decision comes
140 ns after the step, so every corner settles well within the logic's 8
reference cycles.

5. Averager speed
-----------------

The trim waits for the averagers before each decision, and the slow time
constant sets that wait. With the times above, a wait of the slow time
constant plus a tenth is 10.5 ns at tt, 14.7 ns at ss and 7.3 ns at ff.

A faster averager was not adopted. The three sections filter the 1 GHz
ripple roughly as the cube of their time constant, so an averager 20 % faster
would about double the ripple at ff to +-0.17 deg, which leaves little of the
0.2 deg that the I/Q budget allows for ripple and settling together. The
offset does not depend on the averager (its resistors and capacitors add no
measurable sigma), so a faster averager would gain nothing there either.
Earlier faster averagers and their ripple are described in the averager
notes.

6. Open items
-------------

The systematic offset of about -0.2 deg is deterministic and has no line in
the I/Q budget.
