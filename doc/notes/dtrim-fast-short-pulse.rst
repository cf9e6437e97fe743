dtrim: clk pulses lost at the fastest clock
===========================================

With the lag stages in place, the dtrim bench at band 0 with vctl at vdd
passes every code at tt 27 C (1444 MHz) and tt -40 C (1477 MHz). At ss -40 C
the ring reaches 1207 MHz and clk stops at 19 of the 64 codes, most of them
codes with t3 low, where the high time is shortest within each group of 16.
The lag stages that centre code 32 are slow edges on the other path, and when
the trimmed edge follows them too closely the high pulse on split is
swallowed before the splitter switches. At the hot ends the top codes stop
instead, where the low time is shortest: codes 60 to 63 at tt 125 C
(1378 MHz), and code 48 with codes 57 to 63 at ss 125 C (1138 MHz).

Widening the lag devices from 0.42 to 0.55 um (L 0.3 um) made ff -40 C pass at
every code but moved the code-32 duty up by about 4 %, which the trim range
cannot spare at ss 125 C, where the ring's own duty is 55.5 %. The cell stays
at 0.42/0.33 um, and the item stays open. A lag spread over more, faster
stages, or a trim that acts on both edges, would keep every pulse above the
splitter's minimum.
