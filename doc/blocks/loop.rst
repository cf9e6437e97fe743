Loop: whole transistor loop with the control logic, against the model
=====================================================================

1. Design
---------

The loop bench closes the whole loop on transistors at each corner, with the control logic acting
through d_cosim, and compares its response to a ratio step with the phase-domain model. It is the
command ``python3 model/loopbench.py``, and one run at a corner does the following in order:

1. It measures what the model's ratio step takes from the blocks at the bench's corner, as the
   model bench does (``model/blocks.py``): the filter, the pump on real detector pulses and the
   ring's lag behind vctl, and vmid from the bias.
2. It picks the band for ratio 18 by the logic's own search (``startup.search``) at vmid. Each band
   that the search asks for is simulated alone when it is first asked for
   (``benches/loop/band.sp``, the ring bench's fixture: the bias cell feeding the ring with its
   dtrim load, vctl stepped through 0.45 to 1.25 V), so the search runs four or five bands instead
   of the whole band table. The preset vctl is where the chosen band's tuning curve gives 900 MHz.
3. The whole run (``benches/loop/transistor.sp``) simulates the top level ``atilt_quad`` with every
   analog block as transistors, with junction areas, estimated wire loads and each block's ground
   strap (section 3). ``atilt_ctrl`` runs in Icarus under a register host
   (``benches/loop/digital.sv``) that resets it, writes the preset codes, watches for lock and
   writes the ratio step. The logic drives en, div_rst, band, trim, k and cmp_clk. The run locks
   from the preset, holds lock, takes the step from 18 to 19 and ends when the response window has
   passed.
4. It runs the model's ratio step on the same band's measured tuning curve and compares the two.

The register addresses and override bits of the host are checked against the logic's before the
run. Every output of the logic that reaches the top level leaves through a dac_bridge with 100 ps
edges and 1 kOhm. The logic reads ref, fb, q2 and iq_late through adc_bridges at half supply.

2. Run sequence
---------------

The run follows the sequence below. Times are those of the tt run; en, the release and the ratio
write are measured in every run and printed.

================ ============================================================================
Time             Event
================ ============================================================================
0                operating point with en high and the bias settled, the bias's timer empty,
                 vctl at the preset and the ring's tail rail, duty servo and output average
                 at their running levels from the band deck (by .ic), the codes at their
                 preset and the dividers in reset
0 to 0.3 ns      reset of the logic and writes of RATIO (k = 4), BAND (searched band), TRIM
                 (32) and CTRL (band and trim overrides), on a 20 GHz bench clock
0.29 ns          en from the logic's flop, set on the first bench clock edge after reset,
                 which starts the bias's bypass
40 ns            the logic's bias wait on the bench clock ends and div_rst falls (release),
                 from a ring that already runs at its settled frequency
release + 1 ns   first reference edge, with 200 ps edges through 50 Ohm, and the first fb edge
                 1.20 ns late (it depends on the ring's phase at release)
lock + 0.4 us    write of RATIO (k = 6) on the next reference falling edge, after every fb edge
                 has stayed within 80 ps of its reference edge for 0.4 us
write + 60 ns    k changes at the next feedback-cycle boundary, as on the chip
write + 0.70 us  end of the run
================ ============================================================================

The analog part starts from its operating point with the bias settled, so the logic's reset,
preset writes and bias wait run on the bench clock before the reference reaches the detector. In
the first nanosecond the codes pass through zero and the logic's reset values, while the dividers
are held in reset. d_cosim starts every output low in the operating point, so en leaves the host
inverted and its bridge inverts it back. en is then high in the operating point, falls while the
logic is in reset (to 0.04 V at tt) and rises at 0.29 ns on the logic's first clock edge, so the
bias's timer starts there as on the chip. The ring starts at its running levels, so the tail's gate
charge does not kick i_osc (see the note on the ring-start lift), and the release comes at 40 ns.
The run prints the ring's frequency change over the 12 ns before the release (ring_drift_pct,
-0.02 / 0.05 / 0.19 % at tt / ss / ff). The logic drives
hold low from the end of its bias wait on, so the deck ties that pin, and the pump keeps vctl at
its preset. The vmid preset through hold is covered by the lock bench. The bypass ends about
1.2 us after en, in the hold or the step response, where it moves the phase by less than 10 ps
at tt.

The host uses 80 ps where the measurement uses 100 ps, because the input bridges place an edge to
within a time step. A loop that never holds lock is written at 2.8 us, so the run still ends, and
lock is then not printed. The run stops on the host's done flag through ngspice's ``stop when``.
With XSPICE devices in a circuit ngspice cuts its truncation tolerance trtol from 7 to 1, which
shortens the steps at every ring edge, so the deck sets ``xtrtol`` back to the default that the
lock bench runs with (see the note on the whole-run time).

The hold and the response window are as long as the measurement needs. The hold of 0.4 us holds
the 16-period spur window with four periods to spare and is longer than the loop's slowest time
constant (about 0.25 us, the tail of the lock transient at tt). The response window ends 1.25
of the model's own decay time constant after the model's peak, and at least two reference
periods after the vctl peak (0.46, 0.58 and 0.36 us at tt, ss and ff). The model's step is
computed from the corner's block figures before the transistor run, and a transistor time
constant up to 50 % off the model's still makes its largest difference inside the window.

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
bands_run                bands simulated for the search, each printed with its tuning curve
vctl_model_18_v          preset vctl, where the band's tuning curve gives 900 MHz
en_rise_ns               rise of en through half supply, the only one before the release
en_low_v                 lowest en before the release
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
                         100 ps of its reference edge, held 0.39 us or more, less release_us
                         (the rule of ``tools/lockmeas.py`` on that window). It is printed only
                         when count_errors is 0.
spur_dbc                 worse of the two reference sidebands of clk_i relative to the
                         carrier, from a Hann-windowed spectrum of the last 16 reference
                         periods before the ratio write, so the carrier and both sidebands fall
                         on bins. The window must lie inside the held lock, and the run fails
                         when the carrier is not on 450 MHz.
model_error_pct          larger of the two trajectory errors defined below
======================== ===================================================================

The model error compares two trajectories of the response to the ratio step from 18 to 19, both
timed from the fb edge that opens the first longer feedback period (t = 0), over the response
window of section 2:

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

The results are given in the table below. Every figure comes from the schematic (transistor
netlists with junction areas, estimated wire loads and ground straps), in the loop bench's runs of
this form at the corner's own supply and temperature (tt 1.8 V and 27 °C, ss 1.71 V and 125 °C,
ff 1.89 V and -40 °C). The preset vctl comes from the band deck, which reads the ring about 1 %
fast, so every run also starts 35 to 48 mV below the vctl at which the loop holds ratio 18.

========================================= ========= ========= ========= ==================
Figure                                    tt        ss        ff        Run
========================================= ========= ========= ========= ==================
band                                      5         2         11        search at vmid
bands_run                                 4         4         4         band deck
vctl_model_18_v                           0.791     0.932     0.889     model
rail_start_v                              0.780     0.651     0.888     band deck
servo_start_v                             0.944     1.050     0.908     band deck
en_rise_ns                                0.29      0.29      0.28      transistors
release_us                                0.040     0.040     0.040     transistors
ring_drift_pct                            -0.024    0.049     0.186     transistors
phase_error0_ns                           2.32      1.67      1.98      transistors
lock_us (limit 10)                        0.221     0.241     0.281     transistors
write_us                                  0.711     0.731     0.771     transistors
end_us                                    1.251     1.391     1.191     transistors
window_us                                 0.460     0.580     0.360     model
vctl_18_v                                 0.826     0.953     0.937     transistors
count_errors                              0         0         0         transistors
spur_dbc (limit -35)                      -66.43    -61.76    -67.71    transistors
ground_ref_mv                             0.020     0.020     0.020     transistors
ground_pp_mv                              2.45      2.34      3.00      transistors
step_peak_ps                              3660      4192      3396      transistors
model_step_peak_ps                        3599      4068      3373      model
phase_error_diff_pct                      1.70      3.02      0.71      transistors, model
vctl_diff_pct                             2.77      2.85      2.50      transistors, model
model_error_pct (limit 20)                2.77      3.02      2.50      transistors, model
CPU time of the bench, seconds            1013      960       1214
========================================= ========= ========= ========= ==================

The figures above come from the loop runs of the whole sign-off run with the response window
timed by the model (``.ci/run`` on a clean clone, schematic), which had the machine to itself
with eight simulations at a time. That machine ran slower than in the run before, in which the
same bench with a 0.6 us window took 657, 609 and 923 s, so the CPU times are not comparable
(note on the CI time). The model's block figures moved with the model bench's shorter reads, and
with them the model's step and the error against the transistors (2.71, 3.02 and 2.39 % before).
The history below records the earlier runs.

In an earlier form of the run, at ss, vctl did not keep its preset through the 0.3 us wait
before the release. It rose from 0.932 V to 1.669 V because the detector's latches came out of
the operating point with up held, so the loop locked only after 1.461 us. The detector now starts
idle by .ic (see the note on the loop detector's start).

The step trajectories are drawn below by ``tools/stepplot.py`` from the same runs
(``step_comparison.txt``). Solid lines are the transistor runs, dashed lines the model. At the end
of the window the phase error has fallen to 37, 35 and 46 % of its peak at tt, ss and ff, so the
window holds the peak and the first part of the decay, where the largest differences lie.

.. image:: ../img/loop_step.png

6. Limits
---------

The bench presets band and trim through the override bits, so the band search and the quadrature
trim of the logic do not run here. They are covered by the logic bench and the model's start-up
run. The band deck runs the ring bench's fixture at 16 ps steps (20 ps for a band that stops on
its step), so its frequencies differ from the ring bench's table by up to 0.07 % (band 8 at tt).
The ground straps of the top level are estimates from strap sizes and block currents, not
from a drawn ground, and the supplies are ideal. The divide-by-2, selector and former are drawn,
but this bench simulates their schematics, so no figure here comes from an extracted layout.
