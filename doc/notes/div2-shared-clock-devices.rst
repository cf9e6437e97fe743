div2: held phases disturbed through shared clock devices
========================================================

Each latch of the earlier cell had one 24 um clock pfet and one 5 um clock nfet
under both of its clocked inverters, with the data devices at the output. While
a latch was opaque the nodes between the clock and data devices floated, and
every data edge from the other latch shared their charge into the held outputs.
In the div2 bench at ss (1.71 V, 125 C, nominal, schematic, k = 8) the held-low
phases rose to 0.405 V and the held-high ones reached 1.872 V, with only the
0.42/0.3 um keepers to restore them. p90 at 0.4 V half-enables the former's set
stack.

The latches were rebuilt as C2MOS. Each of the four clocked inverters has its
own clock pfet (10 um) and clock nfet (4 um) next to its output and its own
data pfet (10 um) and data nfet (3 um) towards the rails. A node that floats
while a latch is opaque now sits behind an off clock device and never touches a
held phase. The same bench now reads 0.004 V for the highest held-low level at
ss, and 0.009 and 0.012 V at tt and ff. The held-high peak left is clock
feedthrough from the 10 um clock pfet as the latch closes.

The clock devices keep clk and clkb near the earlier gate load (29.5 um each
against 29 um: two clock pfets, two clock nfets, and a 1 um pfet and a 0.5 um
nfet of the release flop), so the duty trim drives the load it was sized
for. The rise of each phase passes three
pfets in series (freeze or always-on, data, clock), and at ss and 125 C it was
the slow edge, so the freeze and always-on pfets were widened to 32 um and the
data pfets to 10 um. With 8 um data pfets and 20 or 24 um freeze pfets the I
duty at the spine ends was 49.3 and 48.6 % at ss, against 49.4 % with these
sizes (div2 bench, ss, 125 C, with the first release circuit).

The held levels and every figure above are from the div2 bench (held_low_max_v,
held_high_min_v, held_high_max_v), schematic, nominal, at each corner's own
temperature.
