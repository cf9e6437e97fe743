Loop: closed loop with the control logic, against the model
===========================================================

1. Design
---------

The loop bench closes the loop at each corner, with the control logic acting through d_cosim, and
compares its response to a ratio step with the phase-domain model. It is the command
``python3 model/loopbench.py``. A whole run of the top level on transistors with the logic for
the 5 us that lock and the step need took more than 30 CPU-minutes at tt (see the note on the
whole-run time), so the bench uses the specification's two-run form. One run at a corner does the
following in order:

1. It measures the blocks at the bench's corner as the model bench does (``model/blocks.py``:
   filter, bias, pump on real detector pulses, the ring deck's band table and its drift runs).
2. It picks the band for ratio 18 by the logic's own search on that table at vmid
   (``startup.search_band``) and reads the register map from ``rtl/atilt_ctrl.sv``.
3. The settling run (``benches/loop/settle.sp``) keeps the bias, detector, pump and filter cells as
   transistors. The oscillator is a d_osc whose frequency follows vctl through the searched band's
   five points from the ring deck at the corner, extended linearly to 0 V and vdd. The divider is
   a counter of oscillator half periods, 32 + k of them a feedback cycle, which takes k where fb
   rises as the divide-by-8 takes it at its terminal count. The divider and ``atilt_ctrl`` run in
   one Icarus simulation (``benches/loop/digital.sv``), because libvvp runs one simulation a
   process. This run gives lock from preset and the step response.
4. The transistor run (``benches/loop/transistor.sp``) is thirty reference cycles of the top level
   ``atilt_quad`` with every analog block as transistors and no logic. vctl starts by .ic at the
   settled voltage of the first run, band, trim 32 and k = 4 come from 1 kOhm sources, and the
   dividers are released at 40 ns so that fb is about 0.6 ns late at the first reference edge at
   tt. Its first ten cycles give the count and the sign of the correction, and its last eight the
   reference spur.
5. It runs the model's ratio step on the same band's measured tuning curve and compares the two.

In the settling run every output of the logic that reaches a cell (en, hold) leaves through a
dac_bridge with 100 ps edges and 1 kOhm, and fb reaches the detector the same way. The logic reads
ref and iq_late through adc_bridges at half supply. The register writes come from PWL sources,
each set up on a reference falling edge and taken on the next rising edge.

2. Settling run sequence
------------------------

The settling run follows the sequence below. The reference has 200 ps edges through 50 Ohm, and
its first rising edge is at 6 ns.

================ ============================================================================
Time             Event
================ ============================================================================
0                operating point with en and hold high (set by .ic), so the bias starts on
10 ps            rst_n falls, so the logic's reset levels follow within 0.3 ns
66 ns            rst_n rises
96 to 156 ns     writes of RATIO (k = 4), BAND (searched band), TRIM (32), CTRL (band and
                 trim overrides)
0.65 us          the logic ends its bias wait of 30 reference cycles and drops div_rst and
                 hold on one edge, which releases the loop from vctl = vmid
3.416 us         write of RATIO (k = 6), after which k changes at the next feedback boundary
5.0 us           end of the 1.5 us step-response window, and of the run
================ ============================================================================

The logic's Icarus outputs read low in the operating point, because d_cosim starts the digital
simulation only with the transient. The .ic gives the operating point that the logic's reset
would give, so the bias is at its own operating point from the start. Cold start from a supply
ramp is the model's case, not this bench's.

3. Figures
----------

The bench prints the figures below. The last three are rows of the specification, and each
names the run that makes it.

======================== ===================================================================
Figure                   Definition
======================== ===================================================================
band                     band searched for ratio 18 at the corner
release_us               fall of hold through half supply (settling run)
phase_error0_ns          first fb edge after release less its nearest reference edge
logic_lock               1 when the logic's lock output is high at the ratio write
vctl_18_v                vctl averaged over five reference periods before the step
step_peak_ps             largest phase error of the step response (settling run)
model_step_peak_ps       the same from the model
phase_error_diff_pct     phase-error part of the model error
vctl_diff_pct            vctl part of the model error
transistor_count_errors  feedback periods among the first ten of the transistor run without
                         exactly 18 rising edges of the oscillator
transistor_correction    1 when the phase error over those ten periods ends smaller than it
                         starts and so does its change from edge to edge (the frequency error)
transistor_spur_error_ns largest phase error in the spur window
lock_us                  settling run: the fb edge from which every edge up to the ratio write is
                         within 100 ps of its reference edge, held 1 us or more, less
                         release_us (the rule of ``tools/lockmeas.py`` on that window). It is
                         printed only when the transistor run has no count error and a
                         correction of the right sign.
spur_dbc                 transistor run: worse of the two reference sidebands of clk_i relative
                         to the carrier, from a Hann-windowed spectrum of its last 8 reference
                         periods, so the carrier and both sidebands fall on bins. The run fails
                         when the carrier is not on 450 MHz, because the loop is then not in
                         lock.
model_error_pct          settling run against the model: larger of the two trajectory errors
                         defined below
======================== ===================================================================

The model error compares two trajectories of the response to the ratio step from 18 to 19, both
timed from the fb edge that opens the first longer feedback period (t = 0), over 1.5 us:

- the phase error at the detector, each fb edge less its nearest reference edge, less the mean
  static error of the ten edges before the step. The model's error is taken half a reference
  period after each edge pair, because the model holds it from one pair to the next.
- vctl averaged over each reference period, less its average over the five periods before the
  step. The model's vctl is averaged over the same intervals, less its average over the period
  before the step.

For each trajectory the error is the largest absolute difference of model and transistors over
the window, as a percentage of the largest absolute value of the transistor trajectory. The larger
of the two is ``model_error_pct``. The run folder keeps both trajectories side by side in
``step_comparison.txt``.

4. Results
----------

The results at each corner are given in the table below. Every figure comes from the schematic
(transistor netlists with junction areas and estimated wire loads), in the run of the loop bench
that its row names. The cells were still being changed by their own benches, so a rerun can move
these figures.

========================================= ========= ========= ========= ==================
Figure                                    tt        ss        ff        Run
========================================= ========= ========= ========= ==================
band                                      5         2         11        search at vmid
release_us                                0.646     0.646     0.646     settling
phase_error0_ns                           1.42      1.58      1.43      settling
logic_lock                                1         1         1         settling
vctl_18_v                                 0.771     0.906     0.880     settling
lock_us (limit 10)                        0.840     0.560     0.840     settling
step_peak_ps                              3517      3985      3255      settling
model_step_peak_ps                        3568      4019      3325      model
phase_error_diff_pct                      2.34      3.02      2.45      settling, model
vctl_diff_pct                             3.49      3.99      2.95      settling, model
model_error_pct (limit 20)                3.49      3.99      2.95      settling, model
transistor_count_errors                   0         0         0         transistor
transistor_first_error_ns                 0.498     1.406     0.286     transistor
transistor_correction                     1         1         1         transistor
transistor_spur_error_ns                  0.075     0.313     0.029     transistor
spur_dbc (limit -35)                      -49.9     -47.1     -51.4     transistor
CPU time of the bench, s                  493       458       505
========================================= ========= ========= ========= ==================

At ss the phase error in the spur window still reaches 0.31 ns, because the transistor run starts
with fb 1.4 ns late and takes longer to settle than at tt. The spur there includes that tail.

The step trajectories of the three corners are drawn below by ``tools/stepplot.py`` from the same
runs (``step_comparison.txt``). Solid lines are the settling run, dashed lines the model.

.. image:: ../img/loop_step.png

5. Limits
---------

The step response and lock come from the settling run, whose oscillator and divider are
behavioural. The ring's own lag behind vctl and the divider's edge timing enter only the ten-cycle
transistor run. The transistor run starts at the vctl where the ring deck's table gives 900 MHz,
so any difference between that table and the ring in the loop shows as a frequency error that the
run corrects. The spur is read after 22 cycles, and any part of that correction still under way
can only raise it.

The bench presets band and trim through the override bits, so the band search and the quadrature
trim of the logic do not run here. They are covered by the logic bench and the model's start-up
run.
