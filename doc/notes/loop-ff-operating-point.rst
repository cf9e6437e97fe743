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

Fix. Open. The loop rows at ff have no figure from the final cells.
