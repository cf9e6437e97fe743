Loop: whole transistor loop with the control logic, against the model
=====================================================================

1. Design
---------

The loop bench closes the whole loop on transistors at each corner, with the control logic acting
through d_cosim, and compares its response to a ratio step with the phase-domain model. It is the
command ``python3 model/loopbench.py``, and one run at a corner does the following in order:

1. It measures the blocks at the bench's corner as the model bench does (``model/blocks.py``:
   filter, bias, pump on real detector pulses, the ring's lag behind vctl and the ring deck's band
   table). The drift runs at the temperature ends are left out, because nothing here uses them.
2. It picks the band for ratio 18 by the logic's own search on that table at vmid
   (``startup.search_band``), and takes the preset vctl where that band's tuning curve gives
   900 MHz.
3. The whole run (``benches/loop/transistor.sp``) simulates the top level ``atilt_quad`` with every
   analog block as transistors, with junction areas, estimated wire loads and each block's ground
   strap (section 3). ``atilt_ctrl`` runs
   in Icarus under a register host (``benches/loop/digital.sv``) that writes the preset codes,
   watches for lock and writes the ratio step. The run locks from the preset, holds lock, takes the
   step from 18 to 19 and ends when the response window has passed.
4. It runs the model's ratio step on the same band's measured tuning curve and compares the two.

The register addresses and override bits of the host are checked against the logic's before the
run. Every output of the logic that reaches the top level (div_rst, band, trim, k, cmp_clk) leaves
through a dac_bridge with 100 ps edges and 1 kOhm. The logic reads ref, fb, q2 and iq_late through
adc_bridges at half supply.

2. Run sequence
---------------

The run follows the sequence below. Times are those of the tt run; the release and the ratio
write are measured in every run and printed.

================ ============================================================================
Time             Event
================ ============================================================================
0                operating point with vctl at the preset (by .ic), the codes at their preset
                 and the dividers in reset
0 to 0.3 ns      reset of the logic and writes of RATIO (k = 4), BAND (searched band), TRIM
                 (32) and CTRL (band and trim overrides), on a 20 GHz bench clock
38 to 40 ns      the logic's bias wait of 30 cycles on the same clock
40.25 ns         div_rst falls (release)
41 ns            first reference edge, with 200 ps edges through 50 Ohm, and fb 0.5 to 1.1 ns
                 late, depending on the ring's phase at release
lock + 1.02 us   write of RATIO (k = 6) on the next reference falling edge, after every fb edge
                 has stayed within 80 ps of its reference edge for 1.02 us
write + 60 ns    k changes at the next feedback-cycle boundary, as on the chip
write + 1.62 us  end of the run
================ ============================================================================

The analog part starts from its operating point with the bias settled, so the logic's reset,
preset writes and bias wait run on the bench clock before the reference reaches the detector. In
the first nanosecond the codes pass through zero and the logic's reset values, while the dividers
are held in reset and the ring settles for 39 ns before release. The logic drives en high and hold
low from the end of its bias wait on, so the deck ties both pins, and the pump and bias keep their
operating point and vctl its preset. The vmid preset through hold is covered by the lock bench.

The host uses 80 ps where the measurement uses 100 ps, because the input bridges place an edge to
within a time step. A loop that never holds lock is written at 2.5 us, so the run still ends, and
lock is then not printed. The run stops on the host's done flag through ngspice's ``stop when``.
With XSPICE devices in a circuit ngspice cuts its truncation tolerance trtol from 7 to 1, which
shortens the steps at every ring edge, so the deck sets ``xtrtol`` back to the default that the
lock bench runs with (see the note on the whole-run time).

3. Ground straps
----------------

The top level joins each block's ground to its group's node through its own strap, and each
group's node to the vss pin through 0.5 Ohm, so that the detector's and dividers' currents lift the
ring's ground against the bias's as a shared trunk does (R37 of the design review). The straps are
met1 at 0.125 Ohm a square, sized to each block's current, as the table below gives.

============================== ============ ========= ================================
Block                          Group node   Strap     Basis
============================== ============ ========= ================================
bias                           analog       5 Ohm     2 um by 80 um, 0.1 mA
cp with lpf                    analog       2 Ohm     4 um by 64 um
qsense                         analog       2 Ohm     as the pump
pfd                            core         2 Ohm     4 um by 64 um
ring                           core         1 Ohm     8 um by 64 um, about 1 mA
dtrim                          core         1 Ohm     as the ring
div2                           core         1 Ohm
psel, former and div8          core         1 Ohm     one node
obuf, all four                 core         0.5 Ohm   largest current
============================== ============ ========= ================================

4. Figures
----------

The bench prints the figures below. The last three are rows of the specification.

======================== ===================================================================
Figure                   Definition
======================== ===================================================================
band                     band searched for ratio 18 at the corner
vctl_model_18_v          preset vctl, where the band's tuning curve gives 900 MHz
release_us               fall of div_rst through half supply
phase_error0_ns          first fb edge after release less its nearest reference edge
write_us                 rise of the host's write flag (the ratio write's set-up)
end_us                   last time point of the run
vctl_18_v                vctl averaged over five reference periods before the step
count_errors             feedback periods from the third after release on without exactly 18
                         oscillator rising edges before the step and 19 from it on
ground_ref_mv            amplitude at 50 MHz of the ring's ground less the bias's ground, over
                         the spur window
ground_pp_mv             peak-to-peak of the same difference over the spur window
step_peak_ps             largest phase error of the step response
model_step_peak_ps       the same from the model
phase_error_diff_pct     phase-error part of the model error
vctl_diff_pct            vctl part of the model error
lock_us                  the fb edge from which every edge up to the ratio write is within
                         100 ps of its reference edge, held 1 us or more, less release_us (the
                         rule of ``tools/lockmeas.py`` on that window). It is printed only when
                         count_errors is 0.
spur_dbc                 worse of the two reference sidebands of clk_i relative to the
                         carrier, from a Hann-windowed spectrum of the last 16 reference
                         periods before the ratio write, so the carrier and both sidebands fall
                         on bins. The window must lie inside the held lock, and the run fails
                         when the carrier is not on 450 MHz.
model_error_pct          larger of the two trajectory errors defined below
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

5. Results
----------

The results at each corner are given in the table below. Every figure comes from the schematic
(transistor netlists with junction areas, estimated wire loads and ground straps), in the loop
bench's run at the corner's own supply and temperature (tt 1.8 V and 27 °C, ss 1.71 V and 125 °C,
ff 1.89 V and -40 °C), in the whole sign-off run of this design. The CPU time is that of the
whole bench, one ngspice thread, with eight runs side by side.

========================================= ========= ========= ========= ==================
Figure                                    tt        ss        ff        Run
========================================= ========= ========= ========= ==================
band                                      5         2         11        search at vmid
vctl_model_18_v                           0.792     0.935     0.889     model
release_us                                0.040     0.040     0.040     transistors
phase_error0_ns                           0.99      0.69      0.81      transistors
lock_us (limit 10)                        0.861     1.321     0.661     transistors
write_us                                  1.991     2.511     1.791     transistors
end_us                                    3.611     4.131     3.411     transistors
vctl_18_v                                 0.820     0.943     0.936     transistors
count_errors                              0         0         0         transistors
spur_dbc (limit -35)                      -50.8     -50.9     -52.4     transistors
ground_ref_mv                             0.020     0.020     0.020     transistors
ground_pp_mv                              2.37      2.18      3.02      transistors
step_peak_ps                              3650      4181      3375      transistors
model_step_peak_ps                        3602      4068      3346      model
phase_error_diff_pct                      1.36      2.73      0.94      transistors, model
vctl_diff_pct                             2.79      2.80      2.14      transistors, model
model_error_pct (limit 20)                2.79      2.80      2.14      transistors, model
CPU time of the bench, minutes            20.0      20.2      22.2
========================================= ========= ========= ========= ==================

The runs start the bias's timer empty, so the ring starts inside the bias's bypass, as on the
chip (see the note on the ring-start lift in the whole-loop decks).

The step trajectories of the corners are drawn below by ``tools/stepplot.py`` from the same
runs (``step_comparison.txt``). Solid lines are the transistor runs, dashed lines the model.

.. image:: ../img/loop_step.png

6. Limits
---------

The bench presets band and trim through the override bits, so the band search and the quadrature
trim of the logic do not run here. They are covered by the logic bench and the model's start-up
run. The ground straps of the top level are estimates from strap sizes and block currents, not
from a drawn ground, and the supplies are ideal. The divider, selector and former are not drawn
yet, so no figure comes from an extracted layout.
