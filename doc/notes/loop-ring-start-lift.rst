Whole-loop decks started the ring with i_osc 0.1 V high
=======================================================

After the final ring and duty trim, the lock bench at tt gave no lock at ratio 16 or 20 (vctl
railed to 0 V), the loop bench at ff started its ring about 25 % fast, and one ss mismatch sample of
the quadrature bench started near 1155 MHz on band 0 and its divide-by-2 never left reset.

Cause. The lock, loop and quadrature decks hold ring1 low by .ic so that the operating point is
not sought at the ring's metastable point (see the note on the loop's operating point at ff). With
the ring held, no current flows in its rail, which sits at ground, and the 75 um fixed tail is in
deep triode. en is high in the operating point, so the bias's timer is full and the bypass is open.
When the ring starts, the rail rises to about 0.7 V, the tail's channel charge falls, and its gate,
i_osc, a node of 3.3 MOhm and about 1.9 pF, rose from 0.838 to 0.934 V within a nanosecond (lock
deck at tt, ratio 16). It decayed by 7 mV in 400 ns, a time constant near 6 us, and band 7 ran at
967 MHz at vctl 0.86 V instead of about 830 MHz. On the chip the ring starts while the bypass is
closed, which takes such a step out.

Fix, part 1. The three decks also set the timer node n_tm to 0 by .ic, as at en's rise, so the
bypass is closed when the held ring starts. In a 300 ns scratch copy of the lock deck at tt the
step then left i_osc in about 0.2 us (0.8988 V at 20 ns, 0.8482 V at 100 ns, 0.8377 V at 300 ns),
and the ring ran 830 MHz at 100 ns.

Part 2. The bypass then opened 1.22 us into the lock deck at tt and left i_osc 1.7 mV low. vctl
stepped by 15 mV and the phase error grew from 59 to 225 ps, so the lock bench, which asks for
100 ps held for 1 us, found no lock before its end at 2.4 us. The step is the turn-off charge of
the 4 um bypass switch MB2 on i_osc. In a scratch deck of the bias with a static 75 um tail at tt,
the step was 1.3 mV with 4 um, 0.30 mV with 1 um and 0.12 mV with 0.42 um. With 0.42 um, the ring deck at ss, 125 °C stopped on a time step too small at band 0 and 1.25 V, which 0.5 um and 1 um did not. MB2 is now 0.5 um; the
lvt device still leaves the bypass a few kilohms, against the filter's 3.3 MOhm.

With both parts, the lock bench at tt locked from preset in 1.09 us at ratio 16 and 1.11 us at
ratio 20, and the loop bench locked in 1.32 us at ss and 0.66 us at ff, with reference spurs of
-50.91 and -52.43 dBc (schematic, runs of this change). The tt loop run, made with the 0.42 um
switch, locked in 0.88 us with -50.86 dBc.

The lift still set the start of the loop bench's lock transient: released at
40 ns, the ring ran fast for about 0.15 us and vctl fell from 0.807 to
0.727 V before the loop pulled in (loop bench, tt, with en from the logic).
The loop bench now releases the divider at 0.3 us, after the bypass has
settled i_osc, so its lock time is that of the loop from its preset. The lock
bench still releases at 40 ns, and its lock transient starts with the same
swing (vctl down to about 0.3 V at tt).

Both decks now start the ring's tail rail, duty servo and output average at
their running levels, as the quad bench does, so the ring runs settled from
its first cycles and the loop bench releases at 40 ns again. At the release
the ring's frequency moves by 0.05 % at ss and 0.19 % at ff over 12 ns, and
the lock bench reaches lock in 0.41 and 0.59 us at ratios 16 and 20 (see the
note on the run time of the loop and lock benches).
