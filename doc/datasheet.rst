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

The figures in this datasheet are from the schematic (transistor netlists
with junction areas and estimated wire loads) at the typical corner (tt,
1.8 V, 27 °C), unless a row says otherwise. Nothing is drawn yet, and no figure
comes from an extracted layout or from the phase-domain model, which is not
built yet.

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

4. Loop
=======

The loop parameters are given below. The pump gain is the charge per cycle
measured with the real detector, which is 74 % of the static current because
charge left on the source-switched nodes flows on after each pulse.

===================== ============ ===========================================
Quantity              Value        Source
===================== ============ ===========================================
Icp, static           40.3 µA up,  cp bench, tt, schematic
                      40.9 µA down
Icp, effective        30.0 µA      cp bench, charge for a 1 ns lead
R, C1, C2             33 kΩ,       lpf cell (res_high_po, cap_mim_m3_1),
                      10.5 pF,     scratch AC run, tt
                      0.53 pF
Kvco near 1000 MHz    227 MHz/V    ring bench, tt, 5 ns table (see 6)
Kvco near 800 MHz     188 MHz/V    ring bench, tt, 5 ns table (see 6)
fc estimate           1.8 to 1.9   Icp·R·Kvco/(2π·N) with the effective Icp
                      MHz          and the 0.4 V average gain, by hand, not
                                   the model
PFD reset pulse       198 ps       pfd bench, tt
vmid                  0.858 V      bias bench, tt
===================== ============ ===========================================

5. Results
==========

The loop locks from preset at both ends of its ratio range. The runs are the
two lock runs of ``make lock`` (the lock bench through ``signoff sim`` at tt,
schematic): hold and divider reset are released at 40 ns with vctl at vmid,
the band is a static code (9 for N = 16, 3 for N = 20, k = 0 and 8, trim 32),
and the run lasts 3 µs at 20 ps steps.

=========================================== ======== ======== ===============
Figure                                      N = 16   N = 20   Limit
=========================================== ======== ======== ===============
lock time, fb within ±100 ps from then on 0.83 µs  0.67 µs  10 µs
first phase error after release             -3.71 ns -3.97 ns 2 ns or more
static phase error at the end               24 ps    34 ps
vctl in lock                                0.882 V  0.824 V  0.45 to 1.25 V
power, four domains, last 1 µs              2.73 mW  3.25 mW  9 mW at N = 20
=========================================== ======== ======== ===============

The lock transient of both runs is plotted in the README (section 1). The run is
noiseless, so the static phase error says nothing of jitter.

6. Blocks
=========

Each block is one xschem leaf cell. The table gives its transistor count and
its main figures from its own bench at tt.

========= ===== ==============================================================
Cell      MOS   Figures (bench, tt, schematic)
========= ===== ==============================================================
bias      17    i_cp 10.17 µA, i_osc 9.83 µA, vmid 0.858 V, 115 µW (bias)
pfd       60    static NAND detector, reset pulse 198 ps, complement skew
                2.4 ps, state held with fb stopped for 1 µs (pfd)
cp        19    up/down mismatch +1.6 / -1.6 / -4.6 % at vctl 0.45 / 0.85 /
                1.25 V, hold settles 10 pF from vdd in 147 ns (cp)
lpf       0     R 33 kΩ, C1 10.52 pF, C2 0.53 pF (scratch AC run)
ring      25    655 to 1455 MHz over bands and the vctl window, least band
                overlap 10.5 %, local gain 14.7 to 24.7 % per V, 0.71 mW at
                994 MHz (ring, 5 ns table)
dtrim     24    clk duty 49.7 % at code 32, 3.15 ps a step, -101 to +102 ps,
                392 µW at 1 GHz (dtrim)
div2      25    divides to 2 GHz, I and Q high times within 1.2 ps at 800 to
                1300 MHz, 207 to 322 µW (div2)
psel      26    no sel glitch at any k run, 800 to 1300 MHz (divider)
former    69    ratio 16 + k/2 with no error for k = 0, 1, 4, 7, 8 at 800 and
                1000 MHz and k = 0, 1, 7, 8 at 1300 MHz, new line at most
                178 ps after its phase at 1300 MHz (divider)
div8      33    counts at 650 MHz selector rate (divider, 1300 MHz cases)
obuf      8     68 / 69 ps rise / fall at the spine end, 259 ps delay,
                1.46 mW for four buffers at 500 MHz (obuf)
qsense    39    22.9 mV per degree, ripple ±0.017°, 3° step settles to 0.1°
                in 79 ns, 88 µW (qsense)
========= ===== ==============================================================

The descriptions of the detector, ring, duty trim, divide-by-2, selector,
former and divide-by-8 are in their block descriptions. The
ring's band table there was read 5 ns after start, before the open bank
capacitors settled, and runs about 10 % fast against the loop.

7. Power and current
====================

The current of each supply domain in lock is given below, from the same runs
(mean over the last 1 µs).

======= ============================================= ======== ========
Domain  Blocks                                        N = 16   N = 20
======= ============================================= ======== ========
vdda    bias, pump, filter, quadrature sensor         119 µA   122 µA
vddo    ring and duty trim                            541 µA   581 µA
vddd    divide-by-2, selector, former, divide-by-8,   192 µA   276 µA
        detector
vddb    four output buffers                           663 µA   829 µA
======= ============================================= ======== ========

The current of each block from its own bench at tt is given below. The ring
and trim figures are near 1 GHz and the buffers' at 500 MHz.

========= ============== ========================================
Block     Current        Bench
========= ============== ========================================
bias      64 µA          bias
ring      394 µA         ring, band 6 at 994 MHz (5 ns table)
dtrim     218 µA         dtrim, 1 GHz
div2      115 to 179 µA  div2, 800 to 1300 MHz
obuf      294 µA         obuf, spine buffer at 500 MHz
obuf      111 µA         obuf, dummy buffer at 500 MHz
qsense    49 µA          qsense
========= ============== ========================================

The selector, former, divide-by-8, detector and pump have no current figure of
their own yet; their share is within the vddd and vdda figures above.

8. Jitter
=========

No jitter estimate has been made yet. The phase-domain model, the ring's
impulse-sensitivity run and the .noise runs that it needs are not built, so
the jitter budget by block stands in the pending list. ngspice's devices are
silent in transient, so no jitter figure can come from the lock runs.

9. Area
=======

Nothing is drawn yet, so no area is reported.

10. Open design rules
=====================

The second review of the architecture set the rules below for parts that are not built
yet. Each stands in the pending list until its part and its covering run exist.

- Band search and drift. The ring's drift over -40 to 125 °C at a fixed code
  plus the search error must fit within half the band's tuning span at every
  corner. Where it does not, the drift is reduced or the span widened, with
  Icp·R lowered to keep the crossover.
- Lock counting. The frequency counter counts the q2 edge that does not toggle
  fb. That edge is at least 4 ns from the reference's falling edge at every k,
  so no count window starts or ends on a counted edge.
- Quadrature tracking. While locked, the logic moves the trim by single codes
  from iq_late, so the spacing follows temperature after the first search.
- Loop gain. The ring bench reports the local gain at five vctl points across
  the window, and the model judges bandwidth and phase margin at the worst of
  them.
- Extracted divider. The divider, selector and former, once drawn, are judged
  in a configuration of kind analog and simulated in the loop as extracted
  netlists.
