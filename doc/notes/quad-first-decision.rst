quad bench: first trim decision taken from the reset transient
==============================================================

In the first runs of the quad bench at tt the untrimmed error was -7.3 deg,
yet the first decision read iq_late high, cleared bit 5 and left the search
at code 31 with -6.9 deg. div_rst was held for 3 ns at the start, and in reset
p0 is low and p90 high, so the XOR is high for the whole interval and the
averager took a large false step towards late. It had not decayed by the
first decision. Releasing div_rst at 0.2 ns cured it at tt (code 48 and
1.99 deg in the same run), but a divide-by-2 released before its clock runs
did not always start (see div2-stuck-without-clock). The bench now holds
div_rst until 12 ns and takes its first decision at 108 ns, 3 ns after a
comparator clock edge, when the false step has decayed.
