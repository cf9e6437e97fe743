div2: reset left both latches at mid-rail
=========================================

A reset that cut both latches' pull-ups and pulled p0 and p90 low left p180 undriven, so the
master saw p0 and p180 low together. Both of its data pfets then joined p90 and p270 through
the shared pull-up node, and after reset the two latches settled with p0 = p180 near 0.5 V
and p90 = p270 near 1.5 V and never divided (div2 sizing runs at tt, bench div2.sp). With
shared clock devices a latch whose inputs are equal drives both outputs alike, so this state
holds once it is entered. The reset now freezes the master (series pfet on rst, series nfet
on the inverted rst) and pulls p270 low, and the keeper sets p90 high. The slave keeps
running and writes p0 low and p180 high, so every latch input stays complementary in reset.
