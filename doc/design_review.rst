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
pump's pulse gain, the duty trim's top codes) and added R15 to R21. A review
of the first transistor loop ran its benches at ss and ff and at both
temperature ends, fed the ring from the bias cell, ran the loop at ss and ff at
ratio 18 and the quadrature chain with 16 mismatch samples, and added R22 to
R34. A review of the changes made since, by a reviewer new to the design,
worked cases through the new bias, ring, former, logic and loop bench with two
scratch runs and added R35 to R40. R41 and R42 are failures found afterwards in
the benches' own runs (a divide-by-2 that did not start, and a loop that did not
lock at tt). A review of the calibrated loop ran its whole CI, read the
quadrature bench's records of all 48 samples and ran copies of the
divide-by-2, sensor and quadrature benches, and added R43 to R50. R51 to R53
are failures found afterwards in the shortened benches' own runs. The table below gives each failing case, its severity, the fix taken into
the design, and the test or run that covers it, with the run's state in
parentheses. "To come" marks a covering run that is not built yet, and every
row or item not met stands in the pending list that CI prints.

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
       cases for a target between bands, a ratio write and loss of lock (logic bench, met).
   * - R3
     - A 5-bit sign-only trim stops a whole 6 ps step from the null, and a
       one-pole averager either ripples or settles too slowly: 3.9° against 3°.
     - serious
     - 6-bit trim in 3 ps steps and a two-section averager settling to 0.1°
       within 8 reference cycles.
     - Quadrature bench, iq_error over 16 mismatch samples, with the untrimmed
       figure printed (quadrature bench; pending).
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
       (quadrature bench).
   * - R6
     - The XOR nulls the mean of the rising and falling spacings, so unequal I
       and Q high times leave the rising edges up to 5° off.
     - serious
     - Match the I and Q latch outputs and buffers within 3 ps, budget the term,
       and judge the worse of the two edges.
     - Quadrature bench printing rising and falling spacings (quadrature bench; pending).
   * - R7
     - One rotation window is T/2 less 50 ps, and acquisition drives the ring to
       1.1 to 1.3 GHz, where the former's chain no longer fits and a miscount
       would run the loop away.
     - moderate
     - Close the former at 1.3 GHz with a token that re-arms on the next sel
       edge, and make the whole chain count right at the ring's fastest setting.
     - Divider bench, divider_count and divider_overspeed (divider bench; overspeed pending at ss).
   * - R8
     - cal_fail at the end codes was judged on counts that say nothing of
       whether the window reaches the target.
     - moderate
     - cal_fail when the loop does not lock within 8 µs of release, or when the
       trim ends at code 0 or 63 with the comparator still on one side.
     - Logic-bench cases with the target in band 0, in band 15 and outside every
       band (logic bench, met).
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
     - Project row for drift margin from the model at every corner (model drift_margin, stretch; drift bench rows met).
   * - R11
     - In lock at k = 0 or 8, q2 rises at 0 and 10 ns and the reference falls at
       10 ns, so each count window starts and ends on a counted edge, and the
       count reads 63, 64 or 65 by jitter.
     - serious
     - Count the q2 edge that does not toggle fb, which is at least 4 ns from
       the reference's falling edge at every k.
     - Logic bench with reference duty error and jitter (logic bench, met).
   * - R12
     - Quadrature is trimmed once, and warming from -40 to 125 °C in lock moves
       the switched-load delay against the error it cancels by more than the
       0.19° left in the budget.
     - moderate
     - While locked, the logic moves the trim by single codes from iq_late.
     - Quadrature case trimmed at one temperature end and measured at the
       other (quad_drift row; pending).
   * - R13
     - The ring bench measured gain only at the window ends, so the model could
       pass on the average slope while the local slope near vctl = 0.45 V gives
       about 1.3 MHz of bandwidth.
     - moderate
     - The ring bench measures local gain at five points across the window, the
       model reports the worst bandwidth and phase margin over them, and the
       ring gets a slope limit.
     - Ring bench (local gain printed now), model rows bandwidth and
       phase_margin over the local gains (model bench, met).
   * - R14
     - No run puts the extracted divider, selector and former in the loop, and
       the models configuration has no layout row, so every row can pass with
       no extracted netlist.
     - serious
     - A configuration of kind analog for the three drawn blocks, with DRC,
       LVS, the divider and quadrature benches and a loop run on the extracted
       netlist, with its CPU time in the budget.
     - The configurations of kind analog of the divide-by-2, selector and
       former: DRC, LVS and a row on each extraction (selector's shortest
       sel pulse met; divide-by-2's I and Q high times met, its start
       missed; former's clear margin missed; both misses pending). The
       models configuration simulates the drawn selector, and the
       divide-by-2 and former as schematics until their extractions meet
       those rows (pending, review_extracted_loop).

   * - R15
     - The shared ring tail needs about 0.53 V of rail at vctl = 1.25 V and has
       20 to 30 mV to spare at 1.8 V. The rail follows vdd, so at 1.71 V the
       tail is in triode, the local gain at the top of the window falls below
       10 % per V and fc to about 0.8 MHz.
     - serious
     - More tail headroom: a wider tail at lower overdrive, less degeneration,
       or lower ring current.
     - Ring bench at 1.71 V at tt and ss, printing the tail's margin and the
       local gain from 1.05 to 1.25 V (ring bench, met).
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
       (ring bench; no band memory found).
   * - R18
     - i_osc settles with 2.7 µs after a supply ramp, so the band search runs
       10 to 15 % slow, picks a band 2 to 4 codes too fast, and lock from reset
       takes about 20 µs against 15 µs.
     - serious
     - A start-up bypass on the i_osc filter, held by the sequencer for about
       1.5 µs.
     - Bias bench from a supply ramp at ss and ff, and the model's lock_time
       from a supply ramp (bias bench and model lock_time, met).
   * - R19
     - With no CTAT branch the ring drifts +13 to 24 % and -12 to 20 % over
       temperature, so a loop calibrated at 27 °C loses lock after 22 to 45 K.
     - serious
     - A CTAT branch with its own feedback device, checked for a second
       low-current operating point.
     - Ring at a fixed code fed by the bias at -40, 27 and 125 °C at every
       corner, and the drift margin row (drift bench rows, met).
   * - R20
     - The pump delivers 79 % of its static current on short pulses. With the
       local gains of the tt table, fc is 1.22 to 1.40 MHz in several bands,
       below 1.5 MHz.
     - moderate
     - Raise the static pump current so that the pulse charge matches 40 µA.
     - cp bench pulse charge, and the model's bandwidth row at every local gain
       (model bench, met).
   * - R21
     - The duty trim stops the clock for codes 54 to 63 at 1.45 GHz at tt, which
       scaled to ss is inside the operating range, and the former's 1.3 GHz
       closure lies below the ring's 1455 MHz maximum.
     - moderate
     - Close the trim and the former at the ring's measured maximum at ss and
       125 °C, or clamp the trim codes in the logic.
     - dtrim bench at ss over all codes, and divider_overspeed with the ring at
       band 0 and vctl at vdd at ss (dtrim_fast and divider_overspeed rows; pending).

   * - R22
     - The ring bench read eight periods 5 ns after the supply ramp, while the
       starved rail was still settling (10 % fast at tt, 3 % at ss), stopped at
       19 ns, and left a vector index in the table for a point with no edges
       (ss, 125 °C printed fmin 75 MHz).
     - serious
     - The ring bench reads after 40 ns, 15 ns after each vctl step, over ten
       periods of the slowest band, and a point with no edges voids the run. The
       floating bank plates were rechecked and are not the cause (band 0 reads
       1299.2 MHz fresh and 1300.2 to 1301.6 MHz after band 15).
     - Ring bench, rows osc_low_end, osc_high_end and band_overlap at -40 and
       125 °C at tt, ss and ff (met: 429 to 759 MHz, 1126 to 1744 MHz, overlap
       8.1 % or more).
   * - R23
     - At 1.71 V and 125 °C the shared ring tail had 0.185 V across it against a
       saturation voltage of 0.233 V at vctl 1.25 V.
     - serious
     - Low-threshold pull-downs lift the rail, the V-to-I drives a tail of its
       own, and the bias is nearly flat over temperature. The fixed tail now has
       0.41 V against 0.18 V there.
     - Scratch run at ss, 125 °C, vctl 1.25 V (ring tail note), and the ring
       bench's local gain at ss (19.2 to 22.4 % per V at 125 °C).
   * - R24
     - Settled local gain spanned 12.7 to 29.2 % per V over corners and the
       window, 2.3 to 1 against the 2 to 1 of the bandwidth window.
     - serious
     - A standing current keeps the V-to-I mirrors out of cut-off, and the flat
       bias removes the temperature share; the spread is 16.8 to 28.9 % per V,
       1.7 to 1 (1.38 to 1 within a corner and temperature end). The pump was
       resized so the crossover is centred at the gains left.
     - Model bench, rows bandwidth (1.79 to 2.21 MHz) and phase_margin (52.5°
       or more) over every local gain the search may leave, at tt, ss and ff.
   * - R25
     - Fed by the bias cell the ring at a fixed code moved +30 % at tt from -40
       to 125 °C, against a reach of 6 to 8 % each way about vmid.
     - serious
     - A Vgs/R core (CTAT) beside the beta multiplier, mixed into i_cp and the
       ring tail's replica. The fixed-code drift is now 4.0 % at tt, 5.0 % at ss
       and 5.9 % at ff.
     - Drift bench, project rows drift_vctl_low and drift_vctl_high at every
       corner (met: 0.478 to 1.068 V); the model's drift_margin over every ratio
       is still negative at ss and ff (pending, review_drift_reach).
   * - R26
     - clk and clkb loaded div2 unequally (18.8 against 11.8 µm of gate), so the
       I and Q high times differed by 22.9 ps at tt.
     - serious
     - The slave's clock stack mirrors the master's (24 µm pfet and 5 µm nfet on
       each clock), and the splitter drives 6/3 µm. The difference is 1.96 ps at
       tt and 0.07 ps at ff, but 9.28 ps at ss.
     - div2 bench, project row div2_iq_high (pending at ss), and the quadrature
       bench.
   * - R27
     - Output duty reached 52.31 % at ss over 16 samples, set by the buffers'
       small first stages.
     - moderate
     - First stages enlarged to 3.3/1.26 µm. Duty error 1.06 % at tt and 1.27 %
       at ff, but 1.63 % at ss; the buffers draw 1.66 mW at tt.
     - Quadrature bench, duty_error over 16 samples (pending at ss).
   * - R28
     - The trim step was 3.97 ps mean and 5.37 ps largest at ss.
     - moderate
     - Bits 4 and 5 moved to the split node and the weights resized. The mean
       step is 2.05 to 2.56 ps, but the steps at the bit-4 and bit-5 boundaries
       reach 4.1 to 7.95 ps after three recorded attempts.
     - dtrim bench, project row dtrim_step (pending).
   * - R29
     - Fed from dtrim with the top level's loads the former's clear margin was
       -8.5 ps at 1300 MHz and ss, -40 °C, and dtrim stopped the clock at
       1450 MHz.
     - serious
     - Three-high low-threshold set stacks with the enable settled ahead of the
       window, a precharged request gate and a 4 µm clear pfet: clear margin
       41.7 ps at 1300 MHz and ss, -40 °C. dtrim at code 32 still passes no
       clock from the ring at band 0 with vctl at vdd at ss.
     - Divider bench, rows divider_overspeed and the project's set and clear
       margin rows (pending at ss), and the dtrim bench's dtrim_fast row.
   * - R30
     - The divider bench ran its defaults in sign-off (k = 0 at 1000 MHz) from
       ideal pulses with light loads, and gated no margin.
     - moderate
     - Every k at 800 and 1000 MHz in one run, driven from dtrim with the top
       level's loads, the overspeed case from the ring, and set and clear
       margins as rows of 30 ps. k is now latched at the terminal count.
     - Divider bench at tt, ss and ff (divider_count met), with the
       break-before-make fault.
   * - R31
     - dtrim, div2 and obuf were benched with ideal neighbours.
     - moderate
     - Each is driven by its real driver and loaded by its real load.
     - dtrim, div2 and obuf benches.
   * - R32
     - i_osc reached 90 % only 14 µs after the supply ramp, behind its filter,
       and the filter left the last devices unfiltered.
     - serious
     - The filter follows a replica of the ring's fixed tail and carries its
       gate to the tail, and an internal RC timer closes a bypass for about
       1.5 µs after en. The tail current is within 1 % 0.22 to 0.41 µs after en.
     - Bias bench, project row bias_startup at -40 and 125 °C at every corner;
       no noise run yet (pending, review_iosc_noise).
   * - R33
     - A runner of the project's own rebuilt corners and model sections.
     - moderate
     - Removed. Every bench has a [[bench]] entry and runs through signoff sim.
     - The configuration.
   * - R34
     - After a 1 µs ramp the beta multiplier settled at a low-current point when
       cold (tt, -40 °C; ss, 0 and -40 °C).
     - serious
     - Each core's start-up senses its own current and holds until a copy of it
       beats a 2 µA pull-up, so no low-current point holds.
     - Bias bench from 1 ns, 1 µs and 100 µs ramps and an en step, project rows
       bias_ramp_low and bias_ramp_high at -40 and 125 °C at every corner.

   * - R35
     - en low for about 1 µs (a short power-down) leaves the bias's timer
       capacitor charged, so the bypass does not fire again. i_osc falls 74 mV
       and the tail current is 18 to 11 % low during the search counts at ss,
       125 °C, which picks a band about 7 % too fast once the filter recovers.
     - moderate
     - An nfet across the timer capacitor, driven by en's complement, empties
       it while en is low, so that every en rise gets the whole bypass. The
       tail current is within 0.08 % of final 0.6 µs after en rises again.
     - Bias bench cases with en low for 0.3, 1 and 3 µs after settling,
       project row bias_repower at -40 and 125 °C at every corner (met).
   * - R36
     - With the supply up from a zero state and en rising 0.2 µs later, the
       bias at ss, 125 °C settles at 9.60 µA a finger instead of 8.19 µA, 17 %
       high, which moves the ring about 10 % and the pump by the same share.
     - moderate
     - None in the cell. DC sweeps of temperature and supply in both
       directions, and starts from five states at tt, ss and ff at -40, 27 and
       125 °C, all end at the one intended point. The review's run was made
       without the kit's compatibility mode, and the same deck under the
       project's set-up settles at 8.19 µA.
     - Bias bench copies started from zero with en held low for 0.2 and
       1 µs, project row bias_zero_start at -40 and 125 °C at every corner
       (met).
   * - R37
     - The ring's fixed tail takes its gate from the bias's filter, referred to
       the bias's ground. A 50 MHz ground difference of about 4 mV between the
       two cells would reach -35 dBc of reference spur, and the top level's one
       ideal vss cannot show it.
     - moderate
     - The filter capacitor CF is placed in the ring beside the fixed tail, on
       the ring's own ground. RF, the replica and the start-up bypass stay in
       the bias, because the bypass needs en, which the ring does not have.
       With 4 mV at 50 MHz between the grounds, the sidebands at clk_i fall
       from about -29 to about -64 dBc in a trace deck at tt.
     - Bias bench copy with its ground driven against the ring's, project row
       bias_ground at -40 and 125 °C at every corner (met), and the loop bench
       with an estimated ground strap for each block (spur row).
   * - R38
     - The loop bench judges lock at every corner in the specification's
       two-run form, but a whole transistor run from preset to settled lock is
       about 2 µs, 6 to 12 CPU-minutes, under the 30 minutes that the form
       requires before it may be used.
     - serious
     - The loop bench makes one whole transistor run a corner, with the
       logic in d_cosim: preset band, trim and ratio by register writes, fb
       0.5 to 1.1 ns late, lock by the rule of the lock bench, then the ratio
       write. The first whole-run form was slow because ngspice cuts trtol
       to 1 when XSPICE devices are present, and the deck now sets xtrtol 7.
     - Loop bench at tt, ss and ff, rows lock_corners, reference_spur and
       model_agreement (20 to 22 CPU-minutes a corner, met at tt, ss and ff).
   * - R39
     - The model's agreement on the ratio step is taken from the settling run,
       whose oscillator is built on the same band table as the model and whose
       divider is a counter, so it tests pump, filter and detector against the
       model but not the ring or the divider.
     - serious
     - The ratio write from 18 to 19 is made in the whole transistor run once
       lock is held, and the model's step response is compared with that
       run's phase error and vctl.
     - Loop bench, row model_agreement from the transistor step (2.79, 2.80
       and 2.14 % at tt, ss and ff in the whole sign-off run, met).
   * - R40
     - Two genuine losses of lock within 164 µs on a band that reaches the
       target end in cal_fail, with the sequencer stopped until a restart,
       because the relock rule cannot tell a disturbed loop from a railed one.
     - moderate
     - At the relock limit the logic tries the neighbouring band across the
       target, taken from the search's own count, before cal_fail; cal_fail
       only when that band is off the table, does not lock, or loses lock
       again before 256 held windows.
     - Logic bench cases relock_after_close_slowdowns and
       relock_step_out_of_reach (met).
   * - R41
     - The divide-by-2's master opened on rst while its reset pfet on p90 and
       its pull-down still sat on rstb, one inverter later. With the clock low
       in that gap both master outputs ended high, and the two latches then
       copied an equal pair back and forth without dividing (div2 bench copy
       at ss, 2200 MHz, and a quad bench copy at ss near 1155 MHz).
     - moderate
     - The reset runs through three inverters, and each reset device lets go
       before the half of the master that writes against it opens. At ss one
       release of eight still fails at 2200 MHz, above the ring's fastest
       clock there. At ff the first feedback period after reset in the
       divider bench's ring case is 1.07 oscillator periods short (pending,
       divider_overspeed).
     - div2 bench start case, project row div2_start at tt, ss and ff (eight
       releases at 1800, 1400 and 2300 MHz, met), quad bench drift case at
       ss (met).
   * - R42
     - The whole-loop and quadrature decks held the ring stopped in the
       operating point with the bias's bypass already open, so the ring's
       start moved the fixed tail's gate about 0.1 V and the ring ran 15 to
       25 % fast for microseconds. The bypass switch's own turn-off then
       moved i_osc by 1.7 mV and the loop's phase by about 225 ps.
     - serious
     - The decks start the bias's timer empty, as at en's rise, so the
       ring starts inside the bypass as on the chip. The bypass switch is
       0.5 um instead of 4 um.
     - Lock bench at tt, loop bench at tt, ss and ff, quad bench, bias bench
       rows at every corner.

   * - R43
     - The quadrature bench fixed band and vctl at 30, 38 and 46 ns from
       three-cycle counts while the ring still ran fast from its start, so at
       ss 10 of 16 samples ended on a band too slow with vctl railed (948 to
       997 MHz), every first decision was taken while vctl stepped, and the
       trim left the mean spacing up to 2.09° off (sample 6: 4.35°).
     - serious
     - The bench runs the part as the chip does. The ring starts at its
       running rail and servo levels, the band the search would choose and
       vctl for 1000 MHz are set from eight-cycle counts before the search
       (a start is repeated if either must move, never during the search),
       each decision waits until the averagers have settled to 0.1° on their
       slow time constant, and the logic's six-step search is followed by its
       single-code tracking until the decision turns. The output frequency at
       the measurement is held within 0.5 % of 500 MHz by a project row, and
       each sample prints the terms of the budget.
     - Quadrature bench, rows iq_error, iq_error_untrimmed, duty_error,
       quad_frequency, quad_drift and quad_drift_frequency over 16 samples
       at tt, ss and ff (met: spacing after trim 1.72, 1.91 and 1.87°,
       frequency error 0.18, 0.32 and 0.28 %, signoff sim with 16 samples
       after the phases' reset start).
   * - R44
     - The former's set stacks and transmission gates loaded the divide-by-2
       phases with a load that follows the rotation. At ss and k = 8 the I−Q
       high time swung 8.5 ps in a five-period pattern, and the worst period
       exceeded the mean spacing by 0.43 to 1.38° in every sample.
     - serious
     - The former takes each phase through one 4/2 µm inverter, so every
       phase sees one fixed gate of about the old size. div2_iq_high now
       judges the worst single period over 10 periods with the selector,
       former and counter running at k = 8, at the spine ends.
     - div2 bench, project row div2_iq_high at tt, ss and ff (0.52, 2.49 and
       2.08 ps in the whole sign-off run, met), and
       the quadrature bench's rotation-pattern figure in every sample
       (worst period over the mean 0.25° at ss against 0.43 to 1.38°
       before, but 0.54° at tt and 0.53° at ff against the budget's 0.3°).
   * - R45
     - Each divide-by-2 latch shared one clock pfet and one clock nfet between
       its two clocked inverters, so held phases took charge from the
       floating shared nodes: held-low phases rose to 0.41 V at ss.
     - serious
     - C²MOS latches, each clocked inverter with its own 10/4 µm clock devices
       beside its output and 10/3 µm data devices, 29.5 µm of gate on clk and
       on clkb. The reset is released by a two-latch flop on clk. Held-low
       phases now stay below 0.012 V at every corner (div2 bench).
     - div2 bench (held levels printed, div2_start met at -40 and 125 °C at
       every corner), dtrim, dtrim_speed and divider benches rerun with the
       cell (div2_start 0, largest trim step 2.8 ps, no code stopping the
       fastest clock, no divider error, in the whole sign-off run).
   * - R46
     - en was the complement of the power-down bit, so it was high during
       reset and the bias's bypass ran from power-up rather than from the
       sequencer's start. No bench drove en from the logic.
     - moderate
     - en comes from a flop that is 0 in reset and is set on the first
       reference edge after it. A power-down or restart write takes en low
       for at least 15 reference cycles and back through the same flop, so
       every start gets a new bypass.
     - Reset test counting en high during reset (no edge), logic-bench
       cases en_in_reset_and_after, restart_opens_bypass and
       power_down_opens_bypass (logic bench, 52 cases, met), and the loop
       bench, which takes en from atilt_ctrl through d_cosim at tt, ss and
       ff (en rises 0.29 µs into each run, from the logic's first reference
       edge).
   * - R47
     - divider_count, divider_overspeed, the set and clear margins and
       div2_start ran only at each corner's own temperature, while the
       former's worst case is ss at -40 °C.
     - moderate
     - The locked rows and the project's set margin, clear margin and start
       rows run at -40 and 125 °C at every corner.
     - Divider bench and div2 bench at both temperature ends at tt, ss and
       ff (met in the whole sign-off run: no ratio or overspeed error, least
       set and clear margins 78.5 and 79.6 ps at ff, -40 °C and 133.0 and
       122.7 ps at ss, -40 °C).
   * - R48
     - The I/Q budget gave the I and Q high-time difference 0.27° and had no
       line for the rotation pattern or for the trim's residual mean.
     - moderate
     - The budget is restated in the architecture (section 6), and the
       quadrature bench measures its terms in every sample: the mean spacing
       error after trim (trim residual with the sensor's offset), the worst
       period over that mean (rotation pattern with ripple), and half the
       I−Q high-time difference. The sensor bench measures the decision
       offset through the comparator (sigma row), and the drift case the
       supply and temperature drift after trim.
     - The datasheet's I/Q budget by term at each corner (section 6), from
       the quadrature bench's 16 samples and the sensor bench.
   * - R49
     - Figures in the block descriptions of the output buffer, the former,
       the ring and in the datasheet's divide-by-2 and trim-step lines no
       longer matched the netlists.
     - minor
     - Each figure rerun from its bench and named with its run.
     - Block descriptions of obuf, former, ring, dtrim, div2 and qsense, and
       the datasheet, each figure naming its run.
   * - R50
     - The sensor bench read its offset from the two averages, leaving out
       the StrongARM, and showed sigma 0.28°, while the mean spacing left
       after trim had sigma 0.70° at ss.
     - moderate
     - The sensor bench measures the skew at which the decision itself turns,
       on a skew ramp through the comparator, with mismatch. The XOR, XNOR
       and complement inverters went from 0.5 to 1.0 µm nfets and 1.0 to
       2.0 µm pfets at 0.15 µm, and the latch pair from 1/0.15 to 2/0.3 µm,
       which cut sigma at tt from 0.42 to 0.24°. The gates set most of what
       is left (0.22° of 0.26° at ss). A systematic offset of about -0.2°
       remains in the averages.
     - qsense bench, project row qsense_offset, sigma over 16 samples at tt,
       ss and ff (0.213, 0.258 and 0.194° in the whole sign-off run after
       the benches were shortened, met).
   * - R51
     - The loop and lock decks started the ring from its held operating
       point. The tail rail's rise kicked i_osc, so the ring ran 10 to 20 %
       fast for about 0.1 µs and settled over 0.3 µs, which the loop bench
       waited out before its release.
     - minor
     - The decks start the ring's tail rail, duty servo and output average
       at their running levels, read from the band deck at the preset vctl,
       and the loop bench releases the divider at 40 ns.
     - Loop bench at tt, ss and ff, lock bench at ratios 16 and 20 (whole
       sign-off run, met; ring_drift_pct printed).
   * - R52
     - The ring and drift benches read the ring 4 to 5 % fast at -40 °C,
       against the 0.8 % listed, from the same start kick.
     - moderate
     - None yet. A settled start kept i_osc flat but scattered the 0.45 V
       readings by up to 1.2 % and would move the drift and bandwidth rows
       by more than their margins, so it was left out.
     - Ring and drift benches (pending, ring_start_settling).
   * - R53
     - In the quad bench's records the comparator turns later after a late
       decision than after an early one, so the tracking walks 1 to 3 codes
       after the search even with 120 ns between decisions. Measured in the
       sensor bench, the comparator repeats its last decision by 0.54 to
       0.74° (16 samples at tt, ss and ff), because the NAND latch loaded
       the StrongARM's outputs by its held state.
     - minor
     - A matched inverter on each StrongARM output, setting a NOR latch, so
       both outputs see the same load whatever the latch holds. The memory
       reads 0 in all 48 samples, and the quad bench's tracking now moves 1
       or 2 codes.
     - Sensor bench, row qsense_memory at tt, ss and ff over 16 samples
       (met); quad bench, tracking of 48 samples (met).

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

The review of the first transistor loop found no fault in the loop at ratio 18
at ss (lock 1.51 µs, vctl 0.506 V) and ff (0.79 µs, 1.024 V) from bands chosen
by hand, the skewed corners sf and fs (except the I and Q high-time difference
at fs, up to 1.5 ps larger), the reference spur seen on vctl in lock, power,
the sensor's null offset (sigma 0.40°, worst 0.78°) and the divider's counting
on ideal clocks at ss and ff.
