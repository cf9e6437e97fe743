Pump charge for short pulses
============================

The transient in benches/cp.sp at tt drives the pump from the pfd at 50 MHz with vctl held at
0.85 V. With current sources of L = 2 um (pfet 64 um wide) a 1 ns phase lead delivered 9.6 fC per
cycle instead of 40 fC, and the aligned inputs gave -7.9 fC. Two effects of source switching cause
it. The source step of the large current source couples through its gate capacitance into the
bias gate and cuts the current during the pulse, and the charge left on the source node keeps
flowing into vctl after the switch opens. The fix was shorter pfet current sources (L = 1 um,
32 um wide) and a MOS decoupling device on each bias gate. The pump now gives 30.7 fC for the 1 ns
lead and -1.1 fC aligned, so the small-signal gain is about 79 % of the static 40 uA. Shorter
devices would cut the tail further but break the 5 % static match at vctl = 1.25 V.
