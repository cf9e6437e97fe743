psel: four-phase selector
=========================

1. Design
---------

Each phase enters through its own inverter (1.4/0.7 um), so a divide-by-2 node sees the same
small load whether or not its phase is selected and never sees the sel net. Four
transmission gates (1.0/1.5 um) pass the inverted phases onto a common node, each gate with
its own select inverter, and an output inverter (3.0/1.5 um) restores the polarity. sel
therefore follows the selected phase with the same polarity. The cell has 26 transistors.

During a hand-over the former raises the new select line while both the old and the new
phase are high, and clears the old line before the old phase falls. Both gates then pass a
low level to the common node, so sel stays high and no glitch reaches the divide-by-8.

2. Ports
--------

The ports are listed below in netlist order.

=======================  =========  ============================================
Port                     Direction  Use
=======================  =========  ============================================
vdd, vss                 supply     vddd domain
p0, p90, p180, p270      in         divide-by-2 phases
s0, s1, s2, s3           in         select lines, active high, one-hot with
                                    make-before-break overlap
sel                      out        selected phase, same polarity
=======================  =========  ============================================

3. Performance
--------------

The selector is judged in the divider bench, fed from the duty trim with the top level's loads
(sel loaded by 20 fF of wire, the divide-by-8 and the former). A sel pulse shorter than a
quarter oscillator period counts as an error of the run. None was seen in any run of the
bench at tt, ss and ff, each at -40 and 125 °C (schematic, nominal), in the earlier form of
the bench (odd k at 800 MHz, even k at 1000 MHz, and k = 1 to 4 from the ring at band 0 with
vctl at vdd, at 1304 to 2168 MHz), nor in the present form, which judges every k at both
clocks and k = 0 to 4 from the ring, at ss, -40 °C. The hand-over timing that keeps sel clean is the former's, and its margins and
each run's clock are given in the former's section 6.

4. Layout
---------

The selector is drawn in Magic by ``layout/psel.tcl`` from the kit's devices, in one row
pair: nfets on the vss rail, pfets under the vdd rail, and a channel of m3 tracks between
them that every terminal reaches by a straight m2 strap. The input inverters, select
inverters and transmission gates are placed in groups of two, in slice order, so that the
two buffered phases of each half span the same distance, and so do the two select lines.
The right half is the mirror of the left, and the output inverter sits between the four
gates, which keeps the common node short. Its wiring is 11.6 fF, mostly the gates' own
strips beside the buffered phases. The drawn cell and its extraction are given below
(``signoff run signoff/psel.toml``).

=============================  ==============
Figure                         Value
=============================  ==============
area                           511.04 µm²
wiring capacitance             75.15 fF
common node (mix)              11.6 fF
each buffered phase            6.1 to 6.4 fF
each select line               3.8 to 4.2 fF
each phase input               1.7 to 2.1 fF
=============================  ==============

On its extraction the selector meets its own row, the shortest sel pulse over the ring
run's rotations at the ring's fastest clock (``signoff run signoff/psel.toml``, neighbours
as schematics). The common node's wiring lengthens sel's high pulses, so the shortest
pulse, a low one, is shorter than on the schematic. The figures are given below.

=================================================  ========  ========  ========
Figure (divider bench, ring run)                   tt        ss        ff
=================================================  ========  ========  ========
clock, MHz                                         1679      1304      2168
shortest sel pulse, extracted, %                   90.58     92.69     89.43
shortest sel pulse, schematic, %                   95.97     96.02     97.39
former's clear margin, extracted selector, ps      112.61    110.54    75.38
former's clear margin, schematic selector, ps      118.49    117.17    80.41
=================================================  ========  ========  ========

The models configuration does not simulate the drawn selector yet. In one whole sign-off
run with it, lock at tt, ratio 20, slipped a cycle and the loop run at ss read count errors
(datasheet, section 6), for a cause not found.
