Bias start-up with the i_osc filter on the core gate
=====================================================

In benches/bias.sp at tt the first cut took 5 to 7 us after a 1 us supply ramp to bring i_cp to
90 %. Two things slowed it. A bypass nfet across the filter resistor, driven by the start-up node,
tied the 3.6 pF filter capacitor to the core gate pg, so the start-up device had to discharge it.
Once the bypass was removed, the filter resistor still fed about 1 uA into pg while the capacitor
discharged, and that current shifted the multiplier's balance by 20 to 40 % for several
microseconds. The start-up pull-down (MS2) was also too strong and tripped at ng = 0.55 V, before
the core was running. The fix is a small replica branch (MN5 into the diode MP8) that drives the
filter, so the core gate sees no filter current, and a longer MS2. i_cp and vmid now reach 90 %
0.94 us after the ramp starts. i_osc still follows the 2.7 us filter time constant and takes
14 us, because the filter has no start-up bypass yet.
