Bias: PTAT and CTAT cores with a filtered ring tail gate
========================================================

1. Design
---------

Two self-biased cores set the currents. A beta multiplier (MP1, MP2, MN1, MN2
with K = 4 and RS near 12 kOhm) gives a current that rises with temperature,
and a Vgs/R core (MC1 across RC near 60 kOhm, closed by MC2 and the
pfet_01v8_lvt pair MP3, MP4) gives one that falls. Every output takes the two
cores in the same ratio through a pair of pfets, 3.7 um on the PTAT gate pg
and 4.3 um on the CTAT gate pc, so i_cp and the ring's tail current rise by only
12 to 19 % from -40 to 125 °C at each corner, against about 85 % for the beta
multiplier alone. The mix leaves the tail current
rising slightly with temperature, because the ring at a fixed current slows
when hot.

i_cp is sourced into the pump's input diode. The ring's share runs into MR, a
one-finger copy of the ring's fixed tail with 25 times its degeneration, and
the gate of MR is carried to the ring as i_osc through RF (3.3 MOhm,
res_high_po). The filter capacitor CF (1.2 pF MIM) is placed in the ring cell
beside the fixed tail, on the ring's own vss, so a ground difference between
the two cells at the reference frequency does not reach the tail's gate. The
filter corner, with the tail's gate, is near 30 kHz, and only the ring's tail
devices follow it.

Each core has its own start-up. A copy of the core's diode (MS2 at twice MN1,
MS5 equal to MC1) pulls the start-up node down against a pull-up of about
2 uA that is powered from en, and the injector (MS3 on pg, the follower MS6 on
cy) runs until the copy carries more than the pull-up. A low-current point carries less than
that, so the start-up cannot let go there. DC sweeps of temperature and supply
in both directions find one stable point at every corner, and the cell reaches
it from every supply ramp and from a zero state with en held low. en low holds
pg and pc at vdd.

A bypass of two series nfet_01v8_lvt switches shorts RF from en rising until
an RC timer (RT, 575 um of res_high_po, into CT, 4 pF) trips its inverter about
1.5 us later, after both cores and the ring have settled, so i_osc settles
without a pin from the logic. While en is low, MT3 empties CT through an
inverter on en (MI1, MI2), so a power-down of any length is followed by the
whole bypass.

The switch on the i_osc side (MB2) is 0.5 um wide, because its turn-off charge
lands on i_osc when the bypass opens. At 4 um it left i_osc 1.3 to 1.7 mV low,
which moved the loop's phase by about 225 ps at tt. Scratch decks at tt
(schematic) gave 0.12 mV at 0.42 um and 0.30 mV at 1 um; 0.5 um was not run
alone.

vmid comes from a 2 uA branch through a replica stack (MN3, MP6, RM) into a
push-pull follower whose devices (MN4, MP7) are twelve times the replica, so
that the pump's hold switch presets 10 pF from vdd to within 10 mV of vmid in
90 ns (cp bench, tt, schematic).

2. Ports
--------

The ports are listed below in netlist order.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
vdd    supply    1.8 V (vdda domain)
vss    supply    ground
en     input     enable, high is on, also powers the start-up pull-ups
i_cp   output    10 uA sourced into the pump's input diode
i_osc  output    gate of the ring's fixed tail through RF, near 0.85 V
vmid   output    vctl preset, near 0.85 V
====== ========= ==========================================================

3. Results
----------

benches/bias.sp loads i_cp with an nfet diode like the pump's input, and
i_osc with a copy of the ring's fixed tail, with CF, whose drain is held at the
rail level (0.75 V). The tail current is given per finger, i_osc_ua = I / 25.
One copy of the cell has en stepped at 0.2 us through 1 kOhm, one is disabled,
and three start with en tied to a supply that ramps in 1 ns, 1 us and 100 us.
Three more settle with en high and are taken low at 30 us for 0.3, 1 and 3 us.
Two start with every node held at zero in the operating point and the supply
at full, with en held low for 0.2 and 1 us. A last copy stays enabled from the
operating point, with its vss driven by an AC source against the ring's ground,
and serves the AC and noise analyses. The settled figures at 140 us, from the
schematic, are given below.

========== ======== ========= ======= ======= =============== ============== =========== ===========
Point      i_cp, uA i_osc, uA vmid, V idd, uA startup_iosc_us settle_iosc_us iout_min_ua iout_max_ua
========== ======== ========= ======= ======= =============== ============== =========== ===========
tt, -40 °C 9.37     8.28      0.878   86      0.19            0.30           8.28        9.37
tt, 27 °C  9.91     8.83      0.858   99      0.19            0.30           8.83        9.91
tt, 125 °C 10.69    9.60      0.852   116     0.18            0.31           9.60        10.69
ss, -40 °C 8.27     7.20      0.885   71      0.24            0.39           7.20        8.27
ss, 27 °C  8.70     7.64      0.867   82      0.26            0.41           7.64        8.70
ss, 125 °C 9.26     8.19      0.846   96      0.24            0.41           8.19        9.26
ff, -40 °C 10.99    9.86      0.831   103     0.14            0.24           9.86        10.99
ff, 27 °C  11.79    10.65     0.829   120     0.14            0.23           10.65       11.79
ff, 125 °C 13.06    11.89     0.859   146     0.13            0.23           11.89       13.06
========== ======== ========= ======= ======= =============== ============== =========== ===========

startup_iosc_us is the time from en until the tail current reaches 90 % of its
settled value, and settle_iosc_us the time after which it stays within 1 %.
The project's rows bias_ramp_low and bias_ramp_high hold the least and largest
settled i_osc and i_cp over the en step and the three ramps within 6 to 15 uA
at both temperature ends of every corner. The lower bound is 20 % under the
lowest intended point (7.2 uA at ss, -40 °C) and four times the highest
low-current point of the first cell (0.4 to 1.4 uA), and the upper bound is
15 % over the highest intended point (13.1 uA at ff, 125 °C). The row
bias_startup holds startup_iosc_us within the 0.6 us start-up budget of the
architecture (section 7).

The figures of the power-downs, the zero starts and the ground difference are
defined below, and each is held by a project row at both temperature ends of
every corner.

==================== =============== ============= ================================================
Figure               Row             Limit         Definition
==================== =============== ============= ================================================
repower_error_pct    bias_repower    1 %           largest tail-current error 0.6 us after en rises
                                                   again from the three short power-downs, against
                                                   the en step
zero_start_error_pct bias_zero_start 1 %           largest settled i_osc or i_cp error of the two
                                                   zero starts, against the en step
ground_ripple_pct_mv bias_ground     0.05 % per mV tail-current ripple per mV of 50 MHz difference
                                                   between the cell's vss and the ring's, from an
                                                   AC analysis
==================== =============== ============= ================================================

The row bias_ground follows from the ring's gain. The ring moves about 0.6 %
for 1 % of tail current, so at 0.05 % per mV a 4 mV ground difference at the
reference frequency gives sidebands near -45 dBc at clk_i, 10 dB below the
specification's spur limit. zero_startup_us, the time from en to 90 % after a
zero start, is printed beside them. The figures below come from the bias bench
at -40 and 125 °C (schematic).

========== ================= ==================== =============== ====================
Point      repower_error_pct zero_start_error_pct zero_startup_us ground_ripple_pct_mv
========== ================= ==================== =============== ====================
tt, -40 °C 0.06              0                    0.21            0.0058
tt, 125 °C 0.10              0                    0.21            0.0044
ss, -40 °C 0.03              0                    0.28            0.0065
ss, 125 °C 0.08              0                    0.27            0.0050
ff, -40 °C 0.16              0                    0.16            0.0051
ff, 125 °C 0.12              0                    0.16            0.0037
========== ================= ==================== =============== ====================

The zero starts end at the en-step point to every printed digit. With CF in
the bias, on the bias's own vss, the ground figure was 0.23 to 0.34 % per mV.

4. Limits
---------

The bench also runs a noise analysis of the steady copy. The tail current's
noise from 10 kHz to 25 MHz is 246 to 292 ppm rms of the tail current over the
corners and temperature ends (tail_noise_ppm, schematic), and three quarters
of its power lies below 100 kHz. At ss, 125 °C (264 ppm), taken through
the ring's 0.6 % per % of tail current and a loop high-pass at 1.5 to 3 MHz,
that is an estimate of 1.3 to 2.3 ps rms of jitter, within the 5 ps that the
architecture allocates to the pump and the bias together. The estimate is not
yet part of the model's jitter figure.

The tail's gate is still set by MR on the bias's vss, so a static difference
between the two grounds moves the tail current by about 0.3 % per mV. That is
a fixed frequency offset, which the loop takes up.

en must rise after vddo is up. The bypass runs only after en rises, and a ring
supply that comes up later lifts i_osc by about 0.1 V for several microseconds
through the tail's gate charge.

The bias draws 71 to 146 uA from vdda (0.12 to 0.28 mW), above the 0.1 mW of
the power budget, because each of the two cores and each start-up carries its
own current and the vmid follower idles at a higher current for the preset.
