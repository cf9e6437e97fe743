Ring: output duty set by the edge ratio
=======================================

The ring's rising edges are unstarved and its falling edges starved, so every
node is high for one fast and two slow stage delays. The single-ended buffer on
ring1 turned that into an osc duty of 45.8 % (ff, -40 °C) to 58.3 % (ss,
125 °C) near 1 GHz in benches/ring.sp. The divide-by-2 spaces I and Q by the
high time of clk, so that spread used most of the duty trim's range before any
mismatch, and at ss the quadrature trim ended at code 0.

Interpolation
-------------

Two adjacent nodes carry the same period with opposite edge orders, so an
output that takes each edge midway between a node's fall and the next node's
rise has a high time of exactly half a period, whatever the ratio of the stage
delays. Three forms were built in a scratch deck (ring fed by the bias cell,
vctl held at 0.85 V, osc loaded by dtrim at code 32, schematic). In each, one
buffer on every ring node made a full-swing copy, and equal inverters from
those copies drove one shared node followed by two restoring inverters. The
osc duty of each form is given below, in band 4 at tt, band 1 at ss and band 8
at ff, with the blank cells not run.

======================================== ============ ============ ============
Form                                     tt, 27 °C    ss, 125 °C   ff, -40 °C
======================================== ============ ============ ============
buffer on ring1 alone (the old cell)     49.97 %      58.43 %      44.91 %
two nodes, fast shared node              42.43 %
three nodes 1:2:1, fast shared node      44.5-47.6 %
three nodes 1:2:1, slow shared node      40.93 %      47.81 %      36.73 %
three nodes 1:2:1, slower, 18 fF added   34.60 %      36.25 %      33.60 %
======================================== ============ ============ ============

With a fast shared node the output followed whichever input carried the larger
weight, so no averaging took place. With a node slow enough to average edges a
third of a period apart, its swing no longer settled, and its unequal pull-up
and pull-down then set where the restoring inverter switched. The spread over
corners was no better than the old buffer's. The extra copies also loaded
ring2 and ring3 and slowed the ring by 2 to 8 %.

Duty servo
----------

The cell now holds the mean of osc at half of vdd. osc is averaged through
RAV (about 100 kOhm) and CAV (about 20 fF), and a five-transistor OTA with an
lvt pair compares that with vref, the midpoint of two equal res_high_po
resistors from vdd. Its output vdcc, held by 200 fF, drives MNS, which starves
the pull-down of the buffer's first stage and so moves its trip point on the
slow falling edge of ring1. The mean of a full-swing clock is its duty times
the supply, so the loop settles at 50 % at every corner, and only the OTA's
offset and the shape of the osc edges remain. The OTA's tail is a half finger
of the fixed tail, fed from i_osc.

The first servo had 100 fF on vdcc and a full finger in the tail. In the scratch
deck it gave 49.92 % (tt), 49.89 % (ss, 125 °C) and 49.21 % (ff, -40 °C), but
vdcc rang by 40 mV peak to peak at ff, where the loop gain is highest, and with
about 30 fF the loop oscillated there (30.25 %). With 200 fF and half the tail
current it read 49.90, 49.88 and 49.79 % and settled within about 25 ns of
start. Shortening the average to 1 ns moved every corner by about -0.5 %,
which points to the larger ripple on avg against the pair's linear range.

The ring bench first read the duty 15 ns after each vctl step and found
48.75 % at ss, 125 °C in band 0, because the servo needs 20 to 30 ns after a
0.2 V step. It now reads over the last three periods of the 0.85 V window,
which gives 49.32 % there in the final run. Settled, osc sits about 0.5 % low
at every corner. A scratch deck at ss, 125 °C (band 0, 50 to 60 ns) put avg
9.4 mV below vref while vref was within 0.1 mV of half the supply, so the
OTA's systematic offset, not the divider or the edge shape, sets that rest.
The ring bench's figures with the servo are in the ring's block description,
section 3.
