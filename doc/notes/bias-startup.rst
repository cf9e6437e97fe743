Bias start-up
=============

In benches/bias.sp at tt the first cut took 5 to 7 us after a 1 us supply ramp to bring i_cp to
90 %. Two things slowed it. A bypass nfet across the filter resistor, driven by the start-up node,
tied the 3.6 pF filter capacitor to the core gate pg, so the start-up device had to discharge it.
Once the bypass was removed, the filter resistor still fed about 1 uA into pg while the capacitor
discharged, and that current shifted the multiplier's balance by 20 to 40 % for several
microseconds. The start-up pull-down (MS2) was also too strong and tripped at ng = 0.55 V, before
the core was running. The fix was a small replica branch that drives the filter and a longer MS2.
i_cp and vmid then reached 90 % 0.94 us after the ramp, while i_osc followed the 2.7 us filter time
constant and took 14 us.

That cell had two more faults (atilt-quad design review, R32 and R34). The filter sat on the gate of
the i_osc pfet, so that pfet and the ring's input diode carried unfiltered noise. After a 1 us
ramp the multiplier also settled at a low-current point at tt at -40 °C and at ss at 0 and -40 °C,
with i_osc near zero. A DC temperature sweep of that cell in a scratch deck at tt reproduced it
(0.79 uA at -40 °C). The start-up cleared as soon as MS2, a 0.42 um device against a 0.34 uA pull-up,
saw the low point's own current, so the low point was stable.

Each core now has a start-up that senses its own current. A copy of the core's diode (MS2 at twice
MN1, MS5 equal to MC1) pulls its start-up node down against a pull-up of about 2 uA from en, and the
injector stays on until the copy carries more than the pull-up. The low-current points of both
cores carry less than that, so they no longer hold. The filter now follows the last device of the
bias: the mixed current runs into MR, a one-finger copy of the ring's fixed tail, and RF (3.3 MOhm)
with CF (1.2 pF plus the tail gate) carries MR's gate to the tail. The bypass, two series nfets
across RF, is closed from en rising until an RC timer trips its inverter, so the logic needs no pin
for it (see the note on the filter kick for its timing). In benches/bias.sp the tail current is
within 10 % of final 0.13 to 0.24 us after en and within 1 % 0.22 to 0.41 us after en, at tt, ss
and ff at -40 and 125 °C, and every 1 ns, 1 us and 100 us ramp ends at the intended point.
