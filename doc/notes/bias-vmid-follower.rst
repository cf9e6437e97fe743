Bias: slow vmid preset from vdd
===============================

In benches/cp.sp the hold switch presets 10 pF from vdd to within 10 mV of
vmid in 149 ns at tt, 227 ns at ss and 84 ns at ff, against the 100 ns planned
for the band search. The pump's hold switch and the bias's vmid follower share
the delay. At tt, 10 ns after hold rises, vctl is 422 mV above vmid and vmid
itself has been pulled 290 mV above its level, so the sinking half of the
follower (MP7) is the larger part at first. With vmid replaced by a source in
a trace deck the same switch alone settled in 84 ns, against 166 ns with the
follower, in that deck's heavier hold load.

Both output devices of the follower (MN4 and MP7) are now twelve times their
replicas (MN3 and MP6), against five times before, so the follower idles at a
higher current and sinks the preset charge with less swing on vmid. Gate
capacitors on the replica nodes n_a and n_b were tried first in the trace deck
and made the preset slower (184 and 188 ns), so they were not kept.

The cp bench, from the schematic, reads the figures given below.

========== ================= ================= ================ ================
Corner     From vdd, before  From vdd, after   From 0 V, before From 0 V, after
========== ================= ================= ================ ================
tt, 27 °C  148.9 ns          90.5 ns           57.1 ns          47.5 ns
ss, 125 °C 226.7 ns          173.0 ns          85.3 ns          66.0 ns
ff, -40 °C 83.6 ns           58.0 ns           31.8 ns          32.7 ns
========== ================= ================= ================ ================

vmid moved by less than 0.6 mV at every corner, and the bias draws about
20 uA more (99 uA at tt, 27 °C). The rest of the delay at ss is the pump's hold
switch. At ss, -40 °C, outside the signed corners, vctl is still 122 mV above
vmid 490 ns after hold rises, because the nfet and the pfet of the
transmission gate are both nearly off with vctl near 1 V. That stays open in
the pump.
