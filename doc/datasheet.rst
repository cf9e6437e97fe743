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
loads), from an extracted layout or from the phase-domain model. The
divide-by-2, selector and former are drawn, and figures from their extractions
are marked extracted (sections 6 and 10). The corners are tt (1.8 V, 27 °C),
ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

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
bypass. ``atilt_ctrl`` drives en from a flop that is low in reset and is set on
the first reference edge after it, so the bypass always starts with the
sequencer. A power-down or restart write takes en low for at least 15
reference cycles (0.3 µs, the shortest power-down of the bias bench) before
it rises again through the same flop.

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
                 off, 4 power down, 7 restart (self-clearing, takes en low
                 for 15 cycles)
4       STATUS   bit 0 lock, 1 lol (write 1 to clear), 2 cal_fail, 3 trim at
                 a limit, 7:4 sequencer state
======= ======== ===========================================================

After reset en rises on the first reference edge, and the sequencer waits 30
reference cycles for the bias, runs a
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
mismatch samples. They come from one whole sign-off run (``.ci/run``) on a
clean clone of this design, after the sensor's latch was put behind
inverters and the benches were shortened a third time. A later whole run, with
the drawn cells' configurations added, gave every figure of this table again.
Figures are from the schematic unless marked model. A row marked pending stands in the pending list with its reason.

================================================= ============== ============== ============== ================
Row                                               tt             ss             ff             Limit
================================================= ============== ============== ============== ================
lowest band's bottom, -40 and 125 °C              507            390            693            ≤ 800 MHz
highest band's top, -40 and 125 °C                1418           1196           1734           ≥ 1000 MHz
least band overlap, -40 and 125 °C, %             8.76           8.34           8.81           ≥ 5
ring duty error, -40 and 125 °C, %                0.69           0.82           0.36           ≤ 1.5
ratio errors, every k, 800 and 1000 MHz           0              0              0              0
ratio errors, ring at band 0, vctl at vdd         0              0              0              0
least set margin, -40 and 125 °C, ps              102.9          133.1          78.6           ≥ 30
least clear margin, -40 and 125 °C, ps            101.4          117.2          80.4           ≥ 30
I/Q spacing after trim, 16 samples, deg           1.83           1.94           1.81           ≤ 3
I/Q spacing before trim, 16 samples, deg          3.22           3.56           5.30           printed
duty error, 16 samples, %                         0.42           1.11           0.92           ≤ 1.5
output frequency error at the measurement, %      0.17           0.32           0.38           ≤ 0.5
spacing trimmed at -40 °C, read at 125 °C, deg    0.55           0.59           0.68           ≤ 3
sensor decision offset, sigma of 16 samples, deg  0.248          0.276          0.187          ≤ 0.35
sensor decision memory, 16 samples, deg           0              0              0              within ±0.05
crossover, MHz (model)                            1.92 to 2.11   1.78 to 1.98   1.96 to 2.21   1.5 to 3
phase margin, deg (model)                         53.6           53.4           52.3           ≥ 50
lock from reset, µs (model)                       9.40           9.40           10.04          ≤ 15
drift margin, % (model, stretch)                  2.18           1.54           -0.94          ≥ 0
lock from preset, ratio 18, µs                    0.22           0.24           0.28           ≤ 10
reference spur, dBc                               -66.43         -61.76         -67.71         ≤ -35
model against loop, ratio step, %                 2.77           3.02           2.50           ≤ 20
least vctl after drift, V                         0.668          0.517          0.581          ≥ 0.45
largest vctl after drift, V                       0.980          1.098          1.041          ≤ 1.25
least settled bias output, µA, -40 and 125 °C     8.28           7.20           9.86           ≥ 6
largest settled bias output, µA, -40 and 125 °C   10.69          9.26           13.06          ≤ 15
bias start-up, µs, -40 and 125 °C                 0.20           0.30           0.15           ≤ 0.6
tail error after a power-down, %, -40 and 125 °C  0.08           0.25           0.09           ≤ 1
largest trim step, ps, -40 and 125 °C             2.14           2.79           1.86           ≤ 3
least trim range each way, ps, -40 and 125 °C     51.1           62.5           43.8           ≥ 40
codes stopping the fastest clock, -40 and 125 °C  0              0              0              0
I and Q high-time difference, worst of 10, ps     0.52           2.49           2.08           ≤ 3
start failures after reset, -40 and 125 °C        0              0              0              0
================================================= ============== ============== ============== ================

At tt the lock bench gives lock from preset in 0.41 µs at ratio 16 and 0.59 µs
at ratio 20 (limit 10 µs), and the schematic cells draw 4.39 mW at ratio 20
(limit 9 mW, stretch 6 mW); the wiring of the drawn divide-by-2, selector and
former is not included.
The logic bench runs 52 cases with no failure and finds no unknown output and
no en edge during reset. The lock bench runs at tt only, at ratios 16 and 20, as
its row asks. The loop rows come from one whole transistor run a corner (loop
bench), with the logic in d_cosim driving en, from preset codes to lock and
through a ratio write from 18 to 19. The model's error on that step is the
largest difference between the model and the run over a window that ends
1.25 model time constants after the model's peak, in
phase error or in vctl, as a share of the run's own largest value (block
description of the loop, section 4).

The I/Q budget of the architecture (section 6) is given below term by term at
each corner, from the same quad bench runs (16 samples each) and, for the
sensor's offset and ripple, from the sensor bench. The quad bench prints for
every sample the mean spacing error after trim, which holds the trim residual
and the sensor's offset in the chain, how far the worst period exceeds that
mean, and half the I−Q high-time difference.

=============================================== ============ ========== ========== ==========
Term                                            Allocation   tt         ss         ff
=============================================== ============ ========== ========== ==========
mean spacing after trim, worst, deg             0.54 + offs. 0.89       0.99       0.56
mean spacing after trim, sigma, deg                          0.41       0.45       0.26
comparator turning point in the chain, sigma    0.35         0.32       0.38       0.21
sensor bench decision offset, sigma, deg        0.35         0.248      0.276      0.187
rotation pattern, worst period over mean, deg   0.3          0.42       0.25       0.83
ripple at the decision, deg                     0.2 (with    ±0.034     ±0.014     ±0.086
settling left at each decision, deg             settling)    0.11       0.11       0.11
half the I−Q high-time difference, sigma, deg   0.5          0.34       0.43       0.26
half the I−Q high-time difference, worst, deg                0.61       0.84       0.78
drift after trim, -40 to 125 °C, tracked, deg   0.3 (supply) 0.55       0.59       0.68
spacing after trim, worst of 16, deg            2.62         1.83       1.94       1.81
=============================================== ============ ========== ========== ==========

The row is met at every corner. The largest term is the spread of the mean
spacing after trim. With the sensor's latch behind inverters, the comparator's
turning point in the chain varies by 0.21 to 0.38° (sigma, against 0.45 to
0.53° with the latch on its outputs), within 0.1° of the decision offset that
the sensor bench reads with its own sources. The sigmas are over the 16
samples with the population formula. The rotation pattern exceeds its 0.3° at
tt and ff (pending, rotation_pattern_budget). The supply drift after trim is not measured on its own, and
the drift case above moves temperature, not supply.

Each drawn cell is also judged on its own extraction, in its configuration of
kind analog, with its neighbours in the bench as schematics. Those rows and the
same figures on the schematic are given below, from ``signoff run`` of each
cell's configuration (extracted) and ``signoff sim --schematic`` of the same
bench (schematic), nominal, at each corner's own temperature.

================================================= ========= ======== ======== ======== ========
Row (bench)                                       Netlist   tt       ss       ff       Limit
================================================= ========= ======== ======== ======== ========
I and Q high-time difference at p0 and p90, ps    extracted 0.63     2.98     1.28     ≤ 3
(div2, k = 8, from the duty trim)                 schematic 0.27     2.08     1.94
start failures after eight releases at the ring's extracted 14       15       16       0
fastest clock (div2, start = 1)                   schematic 0        0        0
shortest sel pulse, % of the oscillator period    extracted 90.58    92.69    89.43    ≥ 80
(divider, ring run)                               schematic 95.97    96.02    97.39
former's clear margin at the ring's fastest       extracted -7.38    -129.37  -17.39   ≥ 30
clock, ps (divider, ring run)                     schematic 118.49   117.17   80.41
former's set margin there, ps                     extracted 204.95   285.40   146.47
                                                  schematic 114.23   164.03   78.57
clear margin there with the drawn selector, ps    extracted 112.61   110.54   75.38
================================================= ========= ======== ======== ======== ========

The selector meets its row on its extraction. The divide-by-2 meets its high-time
row but does not start at the ring's fastest clock, and the former's hand-over
misses its clear margin at every corner (notes on the divide-by-2's release flop
and on the former's wiring). Both misses stand in the pending list. The rows of
the table above it are therefore still judged on the schematics: the models
configuration does not simulate any drawn cell yet. One whole sign-off run with
the drawn selector alone in the models configuration did not hold lock at tt,
ratio 20, within 1.1 µs (cycle slip) and read 12 count errors in the loop run at
ss, so the selector's extraction also stays out until the cause is found
(pending, review_extracted_loop). The other rows of that run were met, and
their figures were not kept. The I/Q error after trim, the duty error and lock
at every corner have therefore not been run on any extraction.

7. Blocks
=========

Each block is one xschem leaf cell. The table gives its transistor count and
its main figures from its own bench (schematic). Each block description holds
the full tables.

========= ===== ==============================================================
Cell      MOS   Figures (bench, corner)
========= ===== ==============================================================
bias      33    beta multiplier and Vgs/R core mixed, i_osc 7.20 to 11.89 µA
                a finger over every corner at -40, 27 and 125 °C, within 1 %
                0.22 to 0.41 µs after en, every supply ramp to the intended
                point (bias)
pfd       60    static NAND detector, reset pulse 198 ps, complement skew
                2.4 ps (pfd, tt)
cp        19    35.3 / 35.2 µA up / down at 0.85 V, mismatch +3.5 / +0.3 /
                -2.8 % at 0.45 / 0.85 / 1.25 V, 88 % of static on detector
                pulses, hold settles 10 pF in 149 ns from vdd (cp, tt)
lpf       0     R 33.0 kΩ, C1 9.99 pF, C2 0.529 pF (model bench, tt)
ring      35    16 bands, 389.6 to 1734.1 MHz over every corner and
                temperature end, least overlap 8.34 %, local gain 16.3 to
                29.2 % per V, 397 µA near 1 GHz at tt (ring)
dtrim     64    step 1.28 to 2.7 ps and range 43.9 to 83.0 ps each way over
                every corner and temperature end (dtrim), every code passes
                the ring's fastest clock (dtrim_speed)
div2      58    C²MOS latches with their own clock devices, held-low phases
                below 0.012 V, 363 µW at tt (div2); I and Q high-time
                difference in section 6
psel      26    no sel pulse short of a quarter oscillator period at any k
                (divider)
former    152   one 4/2 µm inverter on each phase; set and clear margins in
                section 6 (divider)
div8      33    counts the ring's fastest clock at every corner and
                temperature end (divider)
obuf      8     I duty at the spine end 49.37 / 49.50 / 48.74 % at tt / ss /
                ff, four buffers 1.61 mW at 500 MHz at tt (obuf)
qsense    43    20.9 mV per degree, ripple ±0.034° at the decision, 3° step
                settles to 0.1° in 38 ns, decision offset sigma 0.248° and
                no decision memory over 16 samples (qsense, tt)
========= ===== ==============================================================

8. Power and current
====================

The current of each supply domain in lock is given below, from the lock bench at
tt (mean over the last 0.4 µs of each run, schematic). The figures leave out
the wiring of the three drawn cells, which the lock bench does not simulate
yet.

======= ============================================= ===============
Domain  Blocks                                        Power
======= ============================================= ===============
all     four domains, N = 16                          3.60 mW
all     four domains, N = 20                          4.39 mW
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

The divide-by-2, selector and former are drawn in Magic from the kit's devices,
each by its own script in ``layout/``. Their areas and extracted wiring
capacitance, as signoff reports them (``signoff run`` of each cell's
configuration, capacitance only), are given below. The logic's area comes with
its flow, which is not built yet.

========= ===== ============ ===========
Cell      MOS   Area, µm²    Wiring, fF
========= ===== ============ ===========
div2      58    2423.3       312.46
psel      26    511.04       75.15
former    152   2914.8       491.16
========= ===== ============ ===========

.. figure:: img/layout.png

   The three drawn cells side by side, divide-by-2, selector and former from
   left to right, drawn from their GDS by ``tools/layoutplot.py``.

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
- Extracted divider. The divide-by-2, selector and former are judged on their
  extractions in configurations of kind analog. They join the loop's benches
  as extracted netlists once each meets its rows there and the whole run holds
  its rows with them.
