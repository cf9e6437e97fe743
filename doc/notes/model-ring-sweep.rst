Model: the ring read twice at the bench's temperature
=====================================================

The model bench took its band table from the ring bench's deck and then swept
every band at 0.45 V, vmid and 1.25 V at -40 and 125 °C. At ss and ff the
bench's own temperature is one of those ends, so the ring was read twice there,
and the ring deck alone took 131.8 s of the 231.5 s of CPU time at ss (model
bench, ss, deck_cpu.txt). The sweep also waited ten times the ring's lag after
each vctl step (61 ns at ss).

The bench now sweeps the bench's own temperature at the five vctl points, with
windows set from band 8 in the lag deck, and sweeps only an end that is not
its own at 0.45 V, vmid and 1.25 V. At its own end the vmid column is
interpolated in the five-point table. In the lag deck at ss, 125 °C the ring
was within 0.03 % of its final frequency 30 ns after each step, including the
0.6 V move (+0.25 % at 15 ns, +0.02 % at 30 ns), so a vctl step now waits five
times the lag (at least 20 ns). The lag deck itself was cut from 340 to 220 ns:
its first step comes 60 ns after start and the second 80 ns after the move.

The rows at ss moved as follows (model bench, ss, schematic, before and after).

====================== ================== ==================
Figure                 Before             After
====================== ================== ==================
bw_mhz                 1.7695 to 1.9519   1.7869 to 1.9543
pm_deg                 53.27              53.61
lock_us                9.4                9.4
drift_margin_pct       1.537              1.537
local gain, MHz/V      90.3 to 215.3      91.9 to 214.9
lag at 0.5, 1.2 V, ns  6.107, 4.579       6.173, 4.581
====================== ================== ==================

The least bandwidth moved by 1.0 % and the margin by 0.34°. Each local gain is
the difference of two frequencies 4 to 5 % apart, so the 0.1 to 0.2 % by which a
swept band reads differently from a band started afresh (see the note on the
ring bench's groups) moves a gain by a few percent. The ring deck and the old
sweep already differed by up to 0.21 % at ss (sweep_vs_ring_pct), which the
bench no longer prints, since it no longer runs the ring deck. The ring sweep
and the end sweep took 82.6 and 41.7 s of CPU time against 131.8 and 69.4 s
before, on a machine carrying about twice the load. With the pump mirror
halved (the planted fault) the bandwidth at ss was 1.1054 to 1.2075 MHz, so the
bandwidth row still fails.
