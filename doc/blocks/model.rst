Phase-domain model of the loop
==============================

1. Design
---------

The model predicts the loop's bandwidth, phase margin, start-up time and temperature reach at one
corner from block simulations made at that corner. It has three parts: an open-loop gain for
crossover and margin, an event-driven time-domain loop for the ratio step and for acquisition, and
the start-up sequence of the control logic on top of the time-domain loop.

The open-loop gain is

    G(s) = (Icp / 2π) · Z(s) · (2π Kvco) / (N s) · exp(-s Tref / 2)

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

with Icp the pump's effective current on real detector pulses, Kvco the oscillator's local gain in
Hz per volt at the vctl where the loop sits, N = 16 + k/2 and Tref = 20 ns. The detector gives
Icp / 2π per radian of reference phase, which cancels the 2π of the oscillator gain, so
fc ≈ Icp·R·Kvco / (2π N) above the zero. The exponential is the half-period sampling delay. The
ring follows vctl with a lag, so the oscillator gain is taken as Kvco / (1 + s τ), with τ the
ring's mean delay behind a vctl step at the loop's vctl. Z(s) is the impedance of the lpf cell at
vctl (R in series with C1, C2 in shunt), and the fit of the cell's own AC run to this form is
printed as ``lpf_fit_error_pct``. The crossover is the frequency
where |G| = 1, and the phase margin is 180° plus the phase of G there.

The time-domain loop follows the tri-state detector edge by edge. Between two detector events the
pump current is constant, so the filter voltages have a closed form, and the oscillator phase is
the integral of the tuning curve f(vctl), taken by Simpson's rule. A reference edge sets up (or
clears dn), and a feedback edge comes when the oscillator has run N cycles since the last one.
The oscillator sees vctl through the same first-order lag, which also has a closed form over each
event. The model uses a linear tuning curve for a given Kvco, or the measured piecewise-linear curve
of a band. It has no noise.

The start-up follows the sequencer in the RTL. Its counts are read from ``rtl/atilt_ctrl.sv``
(BIAS_CYCLES, SETTLE_CYCLES, COUNT_CYCLES, CHOICE_COUNT_CYCLES, TRIM_STEPS, TRIM_WAIT_CYCLES, LOCK_WINDOW_CYCLES,
LOCK_WINDOWS, LOCK_TIMEOUT_CYCLES), and a missing file or parameter fails the bench. The sequence
is the bias wait, five search steps of SETTLE_CYCLES plus COUNT_CYCLES (the last two on
CHOICE_COUNT_CYCLES), acquisition until one
exact window, the trim, and lock detection until LOCK_WINDOWS exact windows in a row. The search
is the RTL's: four binary steps from band 8 on the q2 count at vmid, then a count of the neighbour
across the target, keeping the band of the fourth step on a tie. A window is exact when q2 gives
exactly twice LOCK_WINDOW_CYCLES edges, counted from the model's oscillator phase between
reference falling edges. Acquisition starts from vctl = vmid at two release phases (a quarter and
three quarters of a reference period), and the slower counts.

2. Block measurements
---------------------

The model bench measures every parameter itself at the bench's corner, through the corner header
and cell netlists that the sign-off tool supplies. Each deck runs in its own folder under the
run's folder. The measurements are listed below.

============== ======================================================================================
Parameter      Measurement
============== ======================================================================================
band table     the ring sweep below at the bench's own temperature, at vctl 0.45, 0.65, 0.85, 1.05
               and 1.25 V, for the bands that a search can choose (the other rows are empty).
Kvco           slope of each 0.2 V segment of the band table
Icp            ``model/decks/pump.sp``: the detector cell drives the pump cell from a 50 MHz reference
               and fb through 200 Ω with 50 ps edges, vctl held at 0.85 V. The charge of each cycle is
               integrated for fb lags of -1, -0.5, 0, +0.5 and +1 ns, and Icp is the slope between
               -0.5 and +0.5 ns.
R, C1, C2      ``model/decks/lpf.sp``: AC impedance of the lpf cell from 10 kHz to 1 GHz, fitted to Z(s)
vmid, bias     ``model/decks/bias.sp``: the bias cell enabled at 20 ns through 1 kΩ, loaded by the pump
start-up       cell, with i_osc on a copy of the ring's tail (drain held at 0.75 V). The start-up time
               is the time after en from which the tail current stays within 1 % of its final value,
               since a search count resolves 1.6 %.
lag τ          ``model/decks/lag.sp``: the ring fed by the bias cell at band 8 with its trim load,
               vctl stepped by 0.1 V at 0.45 V (60 ns after start) and at 1.15 V (80 ns after a move
               to it). τ is the integral of 1 - y over 40 ns after each step, y being the frequency
               normalised to its level before the step and at the end of the window, after the
               ring's slow drift seen before the step is taken out. It is interpolated between the
               two steps by the loop's vctl.
ring sweep     the ring fed by the bias cell, with the ring bench's trim load, from the operating
               point with steady supplies as in the ring bench, one transient a temperature
               (``option temp``). A band switch settles within 3 ns, each vctl step waits five
               times τ (at least 20 ns), after which the lag deck's steps are within 0.03 % of
               their final frequency, and each band is read over at least four periods. Every
               band is first read at vmid at the bench's own temperature, with windows set from
               band 8 in the lag deck. A temperature end (-40 or 125 °C) that is not the bench's
               own is then read at 0.45 and 1.25 V for the bands that a search at the other end
               chooses and at vmid for every band, with windows from the first reading. Last,
               the bench's own temperature is swept at the five vctl points for every band that a
               search on any of the vmid columns chooses. A vmid reading steps the bands from
               the fastest and stops once two have read 1 % below 800 MHz, because no slower band
               can be chosen at any ratio. Those bands are given 0 Hz.
============== ======================================================================================

3. Figures
----------

The bench prints the figures below. Only those with a row of the specification are judged.

=================== ========================================================================
Figure              Meaning
=================== ========================================================================
bw_mhz              the lowest and the highest crossover over the gain cases, each printed
pm_deg              the least phase margin over the same cases
lock_us             the longest time from reset to the lock flag over every ratio
drift_margin_pct    the least tuning reach left after calibrating at one temperature end
                    and running at the other, as a percentage of the target
icp_eff_ua and more the block parameters above, for the record
=================== ========================================================================

The gain cases are chosen as follows. For each ratio, the bands are those that a search can end on
at -40 °C, at the corner's own temperature or at 125 °C, each from its own vmid reading. The
rival band of the fifth step is added when its distance from the target differs from the chosen
band's by at most one count, since the count's phase can flip the choice. Each band is taken at
the vctl where the corner's table gives the target, which is where the loop sits at this corner
after calibrating at any temperature. A band that cannot reach the target inside 0.45 to 1.25 V
is no gain case, and it shows as a negative drift margin instead. The case's Kvco is the slope of
the segment that holds that vctl. The run folder keeps every case in ``model_cases.txt``, every
drift case in ``model_drift.txt`` and the lock time of each ratio in ``model_lock.txt``.

The drift margin takes each ratio, searches on the table of one temperature end, and measures on
the other end's table how far the target lies inside the band's reach from 0.45 to 1.25 V. The
rival band of the fifth step is added under the same one-count rule.

The lock time charges the bias start-up as extra wait where it is longer than BIAS_CYCLES, because
the model assumes that every count sees a settled ring. The logic itself does not wait, so such a
case also stands as a bias fault of its own.

4. Results
----------

The model bench was run through ``signoff sim`` at each corner on the schematic netlists
(``signoff sim signoff/atilt_quad.toml model --corner C``). Every figure below comes from the
model, fed by the schematic block runs of the same bench at the same corner. The results are
given below.

============================= ============== ============== ============== ===============
Figure                        tt             ss             ff             Limit
============================= ============== ============== ============== ===============
bw_mhz, lowest and highest    1.919, 2.111   1.784, 1.977   1.960, 2.211   1.5 to 3
pm_deg, least                 53.6           53.4           52.3           50 or more
lock_us, longest              9.40           9.40           10.04          15 or less
drift_margin_pct, least       +2.18          +1.54          -0.94          0 or more
                                                                           (stretch)
============================= ============== ============== ============== ===============

The figures above come from the model runs of the whole sign-off run (``.ci/run`` on a clean
clone), with the rows read only for the bands that a search can choose. The block parameters
below, and the paragraphs after them, come from the earlier runs of the full sweep, which gave a
bandwidth of 1.912 to 2.123, 1.787 to 1.954 and 1.922 to 2.218 MHz and a longest lock of 10.68 µs
at ff.

The block parameters of those runs are given below.

============================= ============== ============== ==============
Parameter                     tt             ss             ff
============================= ============== ============== ==============
Icp, pulses (up, down)        33.5 µA        31.4 µA        36.8 µA
                              (32.9, 31.8)   (30.9, 29.9)   (36.5, 35.2)
R, C1, C2                     33.0 kΩ,       38.5 kΩ,       28.3 kΩ,
                              9.99 pF,       11.21 pF,      8.83 pF,
                              0.529 pF       0.597 pF       0.465 pF
lag at 0.5 V, at 1.2 V        5.9, 3.3 ns    6.2, 4.6 ns    6.3, 2.7 ns
local gain, every segment     127 to 298     92 to 215      172 to 390
                              MHz/V          MHz/V          MHz/V
vmid                          0.858 V        0.846 V        0.831 V
bias start-up to 1 %          0.34 µs        0.51 µs        0.24 µs
============================= ============== ============== ==============

The least margin sits at the low end of the window (ratio 16.5 on band 6 at 0.65 V at tt, ratio
16 on band 3 at 0.72 V at ss, ratio 18 on band 10 at 0.73 V at ff), where the ring's lag is
largest. Every ratio locks in 9.40 µs at tt and ss, and in 10.04 µs at ff except ratio 19
(10.68 µs). The drift margin is least at ss for ratio 20 on band 0, searched at 125 °C and run at
-40 °C, and negative at ff for ratio 16 on band 13, searched at -40 °C and run at 125 °C, because
the ring at a fixed code still moves more over temperature than the reach left after the search.

The CPU time of a run, one thread, was 159 s at tt, 157 s at ss and 117 s at ff, on a machine
that carried 9 to 16 other simulations. Of that the sweep at the bench's own temperature took
62, 83 and 55 s and the sweep of the other ends 67 s at tt (two ends) and 42 and 31 s at ss and
ff (one end). The CPU time of each deck is kept in ``deck_cpu.txt`` in the run folder.

The planted fault ``tests/faults/halved_pump_mirror.patch`` halves the width of the pump's
output mirror. Applied to a copy of the project, it gives bw_mhz of 1.105 to 1.208 at ss (model
bench, schematic), so the bandwidth row fails there, and the fault run repeats it at every corner.

5. Limits of the model
----------------------

The model holds vctl at vmid during the search, and the pump's hold settling is not modelled. The
pump gain is measured at vctl = 0.85 V only, and its up/down match over the window is the pump
bench's figure. The lag is a first-order stand-in for the ring's delay behind vctl, which has a
dead time of about 2 ns and a slight inverse start, and it is exact only in its low-frequency
phase. The loop bench compares the model with the transistor loop on the ratio step from 18 to 19.
