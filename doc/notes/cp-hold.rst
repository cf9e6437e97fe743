Pump hold preset slow from vdd
==============================

In benches/cp.sp at tt the first hold switch was a single nfet. From 0 V it preset 10 pF to vmid in
55 ns, but from vdd it took 400 ns, because with vmid near 0.9 V the nfet's overdrive is small and
it passed only about 35 uA. The pump also kept sourcing for microseconds after hold rose, because
pulling i_cp to vss left the pfet bias node n_bp floating low. The fix is a pfet in parallel with
the switch (a local hold inverter drives it), an nfet that lifts n_bp in hold, and a three times
wider sinking follower in the bias cell's vmid output. The preset from vdd now settles within 10 mV
in 147 ns and from 0 V in 58 ns. The remaining tail from vdd is set by the follower's 10 uA idle
current.
