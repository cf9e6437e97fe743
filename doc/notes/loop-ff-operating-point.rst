Whole loop run stalls at its operating point at ff
==================================================

The loop bench at ff (1.89 V, -40 °C) with the netlists of the new duty trim and the ring with its
duty servo never started its transient. ngspice's dynamic gmin stepping, true gmin stepping and
source stepping all failed, and the transient operating point that followed had not finished
after 40 CPU-minutes, when the bench's 45-minute time-out stopped it. The deck starts from vctl
preset at 0.89 V by .ic, band 11, trim 32 and the dividers in reset. The same deck had passed at ff
with the earlier duty trim and ring (lock 0.44 us, spur -52.7 dBc, model error 3.3 %), and it
starts normally at tt and ss with the new cells.

Cause. Not traced. The new duty trim was reported to fail its own operating point at ff, -40 °C in
an earlier version, with the ring's duty servo holding osc at half supply there, and the top level
adds the whole loop around it.

Fix. The deck holds ring1 low by .ic, so the operating point is sought with the ring stopped
rather than at its metastable point, and the run starts at ff. The held ring then started with
i_osc about 0.1 V high until the bias's timer was also started empty (see the note on the ring-start
lift in the whole-loop decks). With both, and the narrower bypass switch, the loop bench at ff locked
from preset in 0.66 us, with a reference spur of -52.43 dBc and a model error of 2.1 % (loop bench,
ff, schematic).
