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
res_high_po) with CF (1.2 pF MIM) and the ring tail's own gate to vss. The
filter corner is near 30 kHz, and the ring tail is the only device after it.

Each core has its own start-up. A copy of the core's diode (MS2 at twice MN1,
MS5 equal to MC1) pulls the start-up node down against a pull-up of about
2 uA that is powered from en, and the injector (MS3 on pg, the follower MS6 on
cy) runs until the copy carries more than the pull-up. A low-current point carries less than
that, so the start-up cannot let go there, and no supply ramp of the bias bench
ends anywhere but the intended point. en low holds pg and pc at vdd.

A bypass of two series nfet_01v8_lvt switches shorts RF from en rising until
an RC timer (RT, 575 um of res_high_po, into CT, 4 pF) trips its inverter about
1.5 us later, after both cores and the ring have settled, so i_osc settles
without a pin from the logic. While en is low, MT3 empties CT through an
inverter on en (MI1, MI2), so a power-down of any length is followed by the
whole bypass.

vmid comes from a 2 uA branch through a replica stack into a push-pull
follower (MN4, MP7).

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
i_osc  output    filtered gate of the ring's fixed tail, near 0.85 V
vmid   output    vctl preset, near 0.85 V
====== ========= ==========================================================

3. Results
----------

benches/bias.sp loads i_cp with an nfet diode like the pump's input, and
i_osc with a copy of the ring's fixed tail whose drain is held at the rail
level (0.75 V). The tail current is given per finger, i_osc_ua = I / 25. One
copy of the cell has en stepped at 0.2 us through 1 kOhm, one is disabled, and
three start with en tied to a supply that ramps in 1 ns, 1 us and 100 us.
Three more settle with en high and are taken low at 30 us for 0.3, 1 and 3 us.
The figures after 140 us, from the schematic, are given below.

========== ======== ========= ======= ======= =============== ============== =========== ===========
Point      i_cp, uA i_osc, uA vmid, V idd, uA startup_iosc_us settle_iosc_us iout_min_ua iout_max_ua
========== ======== ========= ======= ======= =============== ============== =========== ===========
tt, -40 °C 9.37     8.28      0.878   69      0.19            0.30           8.28        9.37
tt, 27 °C  9.91     8.83      0.858   77      0.19            0.31           8.83        9.91
tt, 125 °C 10.69    9.60      0.851   87      0.18            0.31           9.60        10.69
ss, -40 °C 8.27     7.20      0.885   58      0.24            0.40           7.20        8.27
ss, 27 °C  8.70     7.64      0.867   65      0.26            0.41           7.64        8.70
ss, 125 °C 9.26     8.19      0.846   74      0.24            0.41           8.19        9.26
ff, -40 °C 10.99    9.86      0.831   81      0.14            0.23           9.86        10.99
ff, 27 °C  11.79    10.65     0.829   92      0.14            0.23           10.65       11.79
ff, 125 °C 13.06    11.89     0.859   109     0.13            0.23           11.89       13.06
========== ======== ========= ======= ======= =============== ============== =========== ===========

startup_iosc_us is the time from en until the tail current reaches 90 % of its
settled value, and settle_iosc_us the time after which it stays within 1 %.
Every ramp ends within 0.01 % of the en-step case. The project's rows
bias_ramp_low and bias_ramp_high hold the least and largest settled i_osc and
i_cp over the en step and the three ramps within 6 to 15 uA at both
temperature ends of every corner. The lower bound is 20 % under the lowest
intended point (7.2 uA at ss, -40 °C) and four times the highest low-current
point of the first cell (0.4 to 1.4 uA), and the upper bound is 15 % over the
highest intended point (13.1 uA at ff, 125 °C). The row bias_startup holds
startup_iosc_us within the 0.6 us start-up budget of the architecture
(section 7).

repower_error_pct is the largest tail-current error 0.6 us after en rises
again from the three short power-downs, against the settled en-step copy. The
row bias_repower holds it within 1 % at both temperature ends of every corner.
The figures below come from the bias bench at -40 and 125 °C (schematic).

=========== ====== ====== ====== =================
Point       0.3 us 1 us   3 us   repower_error_pct
=========== ====== ====== ====== =================
tt, -40 °C  0.05 % 0.07 % 0.08 % 0.08
tt, 125 °C  0.05 % 0.03 % 0.03 % 0.05
ss, -40 °C  0.01 % 0.01 % 0.01 % 0.01
ss, 125 °C  0.04 % 0.03 % 0.02 % 0.04
ff, -40 °C  0.03 % 0.04 % 0.01 % 0.04
ff, 125 °C  0.01 % 0.04 % 0.03 % 0.04
=========== ====== ====== ====== =================

4. Limits
---------

No noise run has been made. The filter now covers the bias and MR, so the
unfiltered noise at the ring is that of its own fixed tail, degenerated by
0.19 to 0.21 V, and of the V-to-I path, which is inside the loop.

The bias draws 59 to 109 uA from vdda (0.1 to 0.2 mW), above the 0.1 mW of
the power budget, because each of the two cores and each start-up carries its
own current.
