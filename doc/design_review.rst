=============================================
atilt-quad design review of the architecture
=============================================

The architecture (atilt-quad architecture) was reviewed before design work by
reviewers who had no part in it and had only the requirements and the
architecture. They worked concrete cases through it by
hand and with small calculations, without circuit simulation, and reported only
faults they could show. A second review of the architecture, also by reading alone, added
R10 to R14. A third review, by a reviewer new to the design, read the first-cut
cells' departures from the architecture (shared ring tail, floating bank plates,
the former's token scheme, the bias without CTAT branch or start-up bypass, the
pump's pulse gain, the duty trim's top codes) and added R15 to R21. The table below gives each failing case, its severity, the fix taken
into the design, and the test or run that covers it. "To come" marks a covering
bench that is not built yet; each such bench stands in the pending list that CI
prints.

1. Findings
===========

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a fixed band code the bias current moves the ring 1.25 to 1.48 times
       faster at 125 °C and 0.67 to 0.80 times slower at -40 °C than at 27 °C,
       so the bank misses 800 or 1000 MHz at ff hot and ss cold.
     - serious
     - CTAT branch in the bias holding the ring within ±4 % over temperature,
       and a bank sized for every corner at both temperature ends.
     - Ring rows osc_low_end, osc_high_end and band_overlap at -40 and 125 °C,
       and the crossing runs (to come).
   * - R2
     - Counting fb over 32 reference cycles resolves 3.1 %, so at ss and
       N = 18.5 the search ends 7 % off target, beyond the reach left, and a
       ratio write from 16 to 20 leaves the loop unlocked.
     - serious
     - Count q2 (1.6 %), add a fifth count that keeps the nearer band, and run a
       new search on every ratio write and on loss of lock.
     - Model start-up run at every ratio and corner (lock_time), logic-bench
       cases for a target between bands, a ratio write and loss of lock (to come).
   * - R3
     - A 5-bit sign-only trim stops a whole 6 ps step from the null, and a
       one-pole averager either ripples or settles too slowly: 3.9° against 3°.
     - serious
     - 6-bit trim in 3 ps steps and a two-section averager settling to 0.1°
       within 8 reference cycles.
     - Quadrature bench, iq_error over 16 mismatch samples, with the untrimmed
       figure printed (to come).
   * - R4
     - The unfiltered 10 µA i_osc mirror modulates the ring directly and alone
       gives 20 to 26 ps rms from 10 kHz to 25 MHz.
     - serious
     - Low-pass the i_osc mirror gate below 100 kHz, with a start-up bypass, and
       degenerate the ring mirrors to about 0.4 V.
     - Model jitter estimate at ss with bias noise as its own source (to come).
   * - R5
     - The transmission gate that is on joins the 30 to 40 fF sel net to the
       selected phase and moves it by 15 to 25 ps, in a pattern set by k.
     - serious
     - Four equal input inverters in the selector.
     - Quadrature bench with the selector, former and counter running at k = 8
       (to come). The selector cell has the inverters now.
   * - R6
     - The XOR nulls the mean of the rising and falling spacings, so unequal I
       and Q high times leave the rising edges up to 5° off.
     - serious
     - Match the I and Q latch outputs and buffers within 3 ps, budget the term,
       and judge the worse of the two edges.
     - Quadrature bench printing rising and falling spacings (to come).
   * - R7
     - One rotation window is T/2 less 50 ps, and acquisition drives the ring to
       1.1 to 1.3 GHz, where the former's chain no longer fits and a miscount
       would run the loop away.
     - moderate
     - Close the former at 1.3 GHz with a token that re-arms on the next sel
       edge, and make the whole chain count right at the ring's fastest setting.
     - Divider bench, divider_count and divider_overspeed (to come).
   * - R8
     - cal_fail at the end codes was judged on counts that say nothing of
       whether the window reaches the target.
     - moderate
     - cal_fail when the loop does not lock within 8 µs of release, or when the
       trim ends at code 0 or 63 with the comparator still on one side.
     - Logic-bench cases with the target in band 0, in band 15 and outside every
       band (to come).
   * - R9
     - The bench budget summed to 229 CPU-minutes with fault reruns, and a loop
       run at 200 steps a cycle would take 22 to 45 minutes.
     - moderate
     - Loop runs at 50 steps a cycle and 5 to 6 µs, 200 steps only for the
       ring's sensitivity run.
     - Measured CPU times in the README's table of results.
   * - R10
     - At ss a band spans ±6 % about vmid and the search leaves up to 2.5 %,
       so 3.5 % of reach remains, while ±4 % of drift allows 8 % from -40 to
       125 °C. A loop calibrated cold loses lock hot and starts a new search
       under live traffic.
     - serious
     - End-to-end drift plus search error must fit within the half-span, by less
       drift or more span (with Icp·R lowered to keep fc), and a binding project
       row for drift margin at every corner.
     - Project row for drift margin from the model at every corner (to come).
   * - R11
     - In lock at k = 0 or 8, q2 rises at 0 and 10 ns and the reference falls at
       10 ns, so each count window starts and ends on a counted edge, and the
       count reads 63, 64 or 65 by jitter.
     - serious
     - Count the q2 edge that does not toggle fb, which is at least 4 ns from
       the reference's falling edge at every k.
     - Logic bench with reference duty error and jitter (to come).
   * - R12
     - Quadrature is trimmed once, and warming from -40 to 125 °C in lock moves
       the switched-load delay against the error it cancels by more than the
       0.19° left in the budget.
     - moderate
     - While locked, the logic moves the trim by single codes from iq_late.
     - Quadrature case trimmed at one temperature end and measured at the
       other (to come).
   * - R13
     - The ring bench measured gain only at the window ends, so the model could
       pass on the average slope while the local slope near vctl = 0.45 V gives
       about 1.3 MHz of bandwidth.
     - moderate
     - The ring bench measures local gain at five points across the window, the
       model reports the worst bandwidth and phase margin over them, and the
       ring gets a slope limit.
     - Ring bench (local gain printed now), model rows bandwidth and
       phase_margin over the local gains (to come).
   * - R14
     - No run puts the extracted divider, selector and former in the loop, and
       the models configuration has no layout row, so every row can pass with
       no extracted netlist.
     - serious
     - A configuration of kind analog for the three drawn blocks, with DRC,
       LVS, the divider and quadrature benches and a loop run on the extracted
       netlist, with its CPU time in the budget.
     - The analog configuration (to come).

   * - R15
     - The shared ring tail needs about 0.53 V of rail at vctl = 1.25 V and has
       20 to 30 mV to spare at 1.8 V. The rail follows vdd, so at 1.71 V the
       tail is in triode, the local gain at the top of the window falls below
       10 % per V and fc to about 0.8 MHz.
     - serious
     - More tail headroom: a wider tail at lower overdrive, less degeneration,
       or lower ring current.
     - Ring bench at 1.71 V at tt and ss, printing the tail's margin and the
       local gain from 1.05 to 1.25 V (to come).
   * - R16
     - The i_osc low-pass filters only the bias mirror gate. The output pfet and
       the ring's input diode carry the current unfiltered and give 9 to 13 ps
       against the 5 ps allocated to pump and bias, 14 to 17 ps in all.
     - serious
     - Filter after the last device that carries the current (a filtered gate
       on the i_osc share of the tail), or degenerate the output pfet to 0.4 V.
     - .noise of bias and ring at ss, by device, in the model's jitter row
       (to come).
   * - R17
     - Open bank capacitors leave their lower plates floating. A band read after
       5 ns and after 300 ns differs by 10 to 12 %, more than its half-span, so
       the band search can pick a band whose settled frequency is out of reach.
     - serious
     - A defined level on every open lower plate, such as a weak switch to
       vmid.
     - Ring bench stepping the band code mid-run at -40, 27 and 125 °C
       (to come). The lock deck's band codes come from a 300 ns check meanwhile.
   * - R18
     - i_osc settles with 2.7 µs after a supply ramp, so the band search runs
       10 to 15 % slow, picks a band 2 to 4 codes too fast, and lock from reset
       takes about 20 µs against 15 µs.
     - serious
     - A start-up bypass on the i_osc filter, held by the sequencer for about
       1.5 µs.
     - Bias bench from a supply ramp at ss and ff, and the model's lock_time
       from a supply ramp (to come).
   * - R19
     - With no CTAT branch the ring drifts +13 to 24 % and -12 to 20 % over
       temperature, so a loop calibrated at 27 °C loses lock after 22 to 45 K.
     - serious
     - A CTAT branch with its own feedback device, checked for a second
       low-current operating point.
     - Ring at a fixed code fed by the bias at -40, 27 and 125 °C at every
       corner, and the drift margin row (to come).
   * - R20
     - The pump delivers 79 % of its static current on short pulses. With the
       local gains of the tt table, fc is 1.22 to 1.40 MHz in several bands,
       below 1.5 MHz.
     - moderate
     - Raise the static pump current so that the pulse charge matches 40 µA.
     - cp bench pulse charge, and the model's bandwidth row at every local gain
       (to come).
   * - R21
     - The duty trim stops the clock for codes 54 to 63 at 1.45 GHz at tt, which
       scaled to ss is inside the operating range, and the former's 1.3 GHz
       closure lies below the ring's 1455 MHz maximum.
     - moderate
     - Close the trim and the former at the ring's measured maximum at ss and
       125 °C, or clamp the trim codes in the logic.
     - dtrim bench at ss over all codes, and divider_overspeed with the ring at
       band 0 and vctl at vdd at ss (to come).

2. Checked without fault
========================

The third review found no fault in the former's request equation and tokens,
the divide-by-2 reset state and its release into the former, the pump's hold,
the non-inverting output buffer, the i_osc headroom, and the lock-counting,
quadrature-tracking, loop-gain and extracted-divider rules of the datasheet.

The first reviewers recomputed the loop crossover (2.01 MHz, 57.4° with the sampling
delay), pump compliance, the MIM unit size, pump and filter-resistor noise, the
reference and odd-k spurs, power by C·V²·f, and the rotation timing at k = 8 and
1 GHz, and found no fault in them.
