========================================
atilt-quad quadrature clock generator
========================================

1. Description
==============

atilt-quad generates 400 to 500 MHz I and Q clocks for a network-on-chip fabric
from a 50 MHz reference, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C).
A charge-pump PLL runs a three-stage current-starved ring at 800 to 1000 MHz.
A static master-slave divide-by-2 gives four phases spaced half an oscillator
period apart, and I (p0) and Q (p90) leave through tapered buffers into 200 fF
of clock spine each. The I/Q spacing equals the oscillator's high time, so a
6-bit duty trim on the ring output is the only trim on quadrature, set from an
XOR/XNOR sensor with a StrongARM comparator.

The feedback divider switches phases. A transmission-gate selector passes one
of the four phases to a TSPC divide-by-8, and a control-impulse former moves
the selection forward by 90° in the first k of every eight selector cycles,
each move adding half an oscillator period. The ratio is N = 16 + k/2, and the
phase-switching principle follows the Low Power Programmable Frequency Divider
for IEEE 802.15.4a Standard (Section II.B).

The control logic ``atilt_ctrl`` starts the part from reset. It enables the
bias, searches the band on a count of the divided clock, releases the loop,
trims quadrature on the sensor and then follows it by single codes, and
watches lock.

Every figure in this datasheet names its run, and says whether it comes from
the schematic (transistor netlists with junction areas and estimated wire
loads) or from the phase-domain model. Nothing is drawn yet, so no figure comes
from an extracted layout. The corners are tt (1.8 V, 27 °C), ss (1.71 V,
125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

2. Pins
=======

The top level ``atilt_quad`` has the pins below.

============== ========= ====================================================
Pin            Direction Function
============== ========= ====================================================
vdda           supply    bias, pump, filter and quadrature sensor
vddo           supply    ring and duty trim
vddd           supply    dividers, selector, former and detector
vddb           supply    output buffers
vss            supply    ground
ref            input     50 MHz reference
en             input     bias enable, high is on
div_rst        input     divider reset, high holds p0 alone selected
hold           input     holds vctl at vmid and stops the pump
b0 to b3       input     band code, 0 fastest, 15 slowest
t0 to t5       input     duty trim code, 32 is the centre
k0 to k3       input     rotations per feedback cycle, 0 to 8
cmp_clk        input     comparator clock of the quadrature sensor
iq_i, iq_q     input     far ends of the I and Q spines, to the sensor
clk_i, clk_q   output    I and Q clocks into the spines
fb             output    feedback clock, to the logic
q2             output    divide-by-4 of the selector output, to the logic
iq_late        output    high when Q lags I by more than 90°
============== ========= ====================================================

All four supplies must be within their range before en rises. The bias closes
a bypass across the ring's tail filter for about 1.5 µs after en rises, and the
ring starts inside it. A ring supply that comes up later moves the tail's gate
by about 0.1 V with no bypass to take it out, and the ring then runs up to 16 %
fast for several microseconds (2159 against 1867 MHz at ff, -40 °C, band 0 with
vctl at vdd, in a scratch deck of the schematic). The timer empties while en is
low (bias bench cases of 0.3, 1 and 3 µs), so every later rise gets the whole
bypass.

3. Frequency plan
=================

The ratio register holds k. The rotation count for each ratio is given below,
with the oscillator and output frequencies from the 50 MHz reference.

======== === ==== === ==== === ==== === ==== ====
N        16  16.5 17  17.5 18  18.5 19  19.5 20
======== === ==== === ==== === ==== === ==== ====
k        0   1    2   3    4   5    6   7    8
f osc    800 825  850 875  900 925  950 975  1000
f out    400 412  425 437  450 462  475 487  500
======== === ==== === ==== === ==== === ==== ====

Frequencies are in MHz. A feedback cycle is eight selector cycles, and the
former rotates in the first k of them, at most once in each.

4. Control logic
================

``atilt_ctrl`` is clocked by the reference. Its register block is given below
(8-bit data, 3-bit address, a write taken on the reference's rising edge with
cfg_we high). The sequencer, the search, the trim and the lock rules are in the
block description of atilt_ctrl.

======= ======== ===========================================================
Address Register Contents
======= ======== ===========================================================
0       RATIO    k, 0 to 8 (larger values are taken as 8); a write starts a
                 new search, and k changes at the next feedback boundary
1       BAND     band code used while the band override is set
2       TRIM     trim code used while the trim override is set
3       CTRL     bit 0 band override, 1 trim override, 2 pause, 3 tracking
                 off, 4 power down, 7 restart (self-clearing)
4       STATUS   bit 0 lock, 1 lol (write 1 to clear), 2 cal_fail, 3 trim at
                 a limit, 7:4 sequencer state
======= ======== ===========================================================

After reset the sequencer waits 30 reference cycles for the bias, runs a
four-step binary band search and a fifth count that keeps the nearer of two
neighbouring bands (each step holds vctl at vmid, waits 8 cycles and counts q2
over 32), releases the loop, trims in six steps of 8 cycles, and declares lock
after two 32-cycle windows with exact counts. cal_fail is set when the loop does
not lock within 8 µs of release, when the trim ends at a code limit with the
sensor still on one side, and when lock is lost twice at one band within 256
held windows and then again at the neighbouring band across the target.

5. Loop
=======

The loop parameters below are measured by the model bench at each corner from
block runs at that corner (schematic), in the sign-off run of section 6. The
crossover, margin and lock time are the model's, the worst over every ratio and
every local gain that the band search may leave.

========================== ============= ============= ============= ==========
Quantity                   tt            ss            ff            Limit
========================== ============= ============= ============= ==========
Icp on detector pulses     33.5 µA       31.4 µA       36.8 µA
R, C1, C2 (lpf cell)       33.0 kΩ,      38.5 kΩ,      28.3 kΩ,
                           9.99 pF,      11.21 pF,     8.83 pF,
                           0.529 pF      0.597 pF      0.465 pF
local gain, every segment  123 to 296    90 to 215     168 to 385
                           MHz/V         MHz/V         MHz/V
ring lag behind vctl       5.8 / 3.3 ns  6.1 / 4.6 ns  5.1 / 2.5 ns
(0.5 V / 1.2 V)
crossover, MHz             1.79 to 2.10  1.77 to 1.95  2.05 to 2.18  1.5 to 3
phase margin, least        53.2°         53.3°         52.8°         50°
lock from reset, longest   9.40 µs       9.40 µs       10.04 µs      15 µs
========================== ============= ============= ============= ==========

The model, its equations and the way the gain cases are chosen are in the
block description of the model. The ring follows vctl with a lag of a few
nanoseconds through its V-to-I. The model includes that lag, which costs 3 to
6° of margin.

6. Results by corner
====================

The rows of the specification and of the project's configuration are given
below, each as the worst figure at the corner over its temperature ends or
mismatch samples. They come from one whole sign-off run (``make test``) on a
clean clone of the commit that carries this datasheet. Figures are from the
schematic unless marked model. A row marked pending stands in the pending list
with its reason.

================================================= ============== ============== ============== ================
Row                                               tt             ss             ff             Limit
================================================= ============== ============== ============== ================
lowest band's bottom, -40 and 125 °C              562            428            757            ≤ 800 MHz
highest band's top, -40 and 125 °C                1328           1117           1607           ≥ 1000 MHz
least band overlap, -40 and 125 °C, %             8.7            8.2            8.7            ≥ 5
ring duty error, -40 and 125 °C, %                0.71           0.88           0.40           printed
ratio errors, k = 0 to 8                          0              0              0              0
ratio errors, ring at band 0, vctl at vdd         0              0              1              0 (pending)
least set margin, ps                              101.9          136.5          76.8           ≥ 30
least clear margin, ps                            144.6          162.5          91.2           ≥ 30
I/Q spacing after trim, 16 samples, deg           3.34           4.35           3.15           ≤ 3 (pending)
I/Q spacing before trim, 16 samples, deg          4.00           6.43           3.78           printed
duty error, 16 samples, %                         0.83           0.96           1.37           ≤ 1.5
spacing trimmed at -40 °C, read at 125 °C, deg    0.79           2.01           1.31           ≤ 3
crossover, least, MHz (model)                     1.79           1.77           2.05           1.5 to 3
phase margin, deg (model)                         53.2           53.3           52.8           ≥ 50
lock from reset, µs (model)                       9.40           9.40           10.04          ≤ 15
drift margin, % (model, stretch)                  2.16           1.54           -0.93          ≥ 0
lock from preset, ratio 18, µs                    0.86           1.32           0.66           ≤ 10
reference spur, dBc                               -50.84         -50.91         -52.43         ≤ -35
model against loop, ratio step, %                 2.79           2.80           2.14           ≤ 20
least vctl after drift, V                         0.664          0.523          0.576          ≥ 0.45
largest vctl after drift, V                       0.974          1.101          1.030          ≤ 1.25
least settled bias output, µA, -40 and 125 °C     8.28           7.20           9.86           ≥ 6
largest settled bias output, µA, -40 and 125 °C   10.69          9.26           13.06          ≤ 15
bias start-up, µs, -40 and 125 °C                 0.20           0.30           0.15           ≤ 0.6
tail error after a power-down, %, -40 and 125 °C  0.08           0.25           0.09           ≤ 1
largest trim step, ps, -40 and 125 °C             2.16           2.70           1.75           ≤ 3
codes stopping the fastest clock, -40 and 125 °C  0              0              0              0
I and Q high-time difference, ps                  0.53           1.07           2.12           ≤ 3
================================================= ============== ============== ============== ================

At tt the lock bench gives lock from preset in 1.09 µs at ratio 16 and 1.11 µs
at ratio 20 (limit 10 µs), and 4.25 mW at ratio 20 (limit 9 mW, stretch 6 mW).
The logic bench runs 49 cases with no failure and finds no unknown output
after reset. The lock bench runs at tt only, at ratios 16 and 20, as its row
asks. The loop rows come from one whole transistor run a corner (loop bench),
with the logic in d_cosim, from preset codes to lock and through a ratio write
from 18 to 19. The model's error on that step is the largest
difference between the model and the run over a 1.5 µs window, in phase error
or in vctl, as a share of the run's own largest value (block description of
the loop, section 4).

7. Blocks
=========

Each block is one xschem leaf cell. The table gives its transistor count and
its main figures from its own bench (schematic). Each block description holds
the full tables.

========= ===== ==============================================================
Cell      MOS   Figures (bench, corner)
========= ===== ==============================================================
bias      30    beta multiplier and Vgs/R core mixed, i_osc 7.20 to 11.89 µA
                a finger over every corner at -40, 27 and 125 °C, within 1 %
                0.22 to 0.41 µs after en, every supply ramp to the intended
                point (bias)
pfd       60    static NAND detector, reset pulse 198 ps, complement skew
                2.4 ps (pfd, tt)
cp        19    35.3 / 35.2 µA up / down at 0.85 V, mismatch +3.5 / +0.3 /
                -2.8 % at 0.45 / 0.85 / 1.25 V, 88 % of static on detector
                pulses, hold settles 10 pF in 149 ns from vdd (cp, tt)
lpf       0     R 33.0 kΩ, C1 9.99 pF, C2 0.529 pF (model bench, tt)
ring      27    16 bands, 429 to 1744 MHz over every corner and temperature
                end, least overlap 8.1 %, local gain 16.8 to 28.9 % per V,
                340 µA near 1 GHz (ring, tt)
dtrim     29    mean step 2.05 ps (tt) and 2.56 ps (ss), largest 4.9 and
                4.15 ps, range -66 / +63 ps at tt (dtrim)
div2      28    I and Q high times differ by 1.96 ps (tt), 9.28 ps (ss) and
                0.07 ps (ff) driven by dtrim (div2)
psel      26    no sel glitch at any k (divider)
former    144   hand-over 196 ps at 1300 MHz at ss, -40 °C, clear margin
                42.6 ps at tt, k latched at the terminal count (divider)
div8      33    counts the ring's fastest clock at tt and ff (divider)
obuf      8     output duty 49.8 / 50.4 / 49.3 % at tt / ss / ff, four buffers
                1.48 mW at 500 MHz at tt (obuf)
qsense    39    21.6 mV per degree, ripple ±0.028°, 3° step settles to 0.1°
                in 37 ns, offset sigma 0.28° over 16 samples (qsense, tt)
========= ===== ==============================================================

8. Power and current
====================

The current of each supply domain in lock is given below, from the lock bench at
tt (mean over the last 1 µs of each 2.4 µs run, schematic).

======= ============================================= ===============
Domain  Blocks                                        Power
======= ============================================= ===============
all     four domains, N = 16                          3.50 mW
all     four domains, N = 20                          4.25 mW
======= ============================================= ===============

The block current table of the specification is not made yet and stands in the
pending list (datasheet_tables).

9. Jitter
=========

No jitter estimate has been made yet. The ring's impulse-sensitivity run and
the .noise runs by source are not built, so the jitter budget by block stands
in the pending list. ngspice's devices are silent in transient, so no jitter
figure can come from the loop runs.

10. Area
========

Nothing is drawn yet, so no area is reported.

11. Design rules
================

The rules below govern the logic and its benches.

- Band search and drift. The ring's drift over -40 to 125 °C at a fixed code
  plus the search error must fit within the reach of the chosen band. The drift
  bench holds the vctl needed at the far temperature end inside 0.45 to 1.25 V
  for 800, 900 and 1000 MHz at every corner; the model's margin over every
  ratio is still negative at ff (-0.93 %).
- Lock counting. The logic counts the q2 edge that does not toggle fb, which
  lies at least 4 ns from the reference's falling edge at every k, so no count
  window starts or ends on a counted edge (logic bench, reference duty and
  jitter cases).
- Quadrature tracking. While locked, the logic moves the trim by single codes
  from iq_late after four net decisions one way.
- Loop gain. The model judges bandwidth and phase margin at the worst local
  gain of every band that the search may leave.
- Extracted divider. The divider, selector and former, once drawn, are judged
  in a configuration of kind analog and simulated in the loop as extracted
  netlists.
