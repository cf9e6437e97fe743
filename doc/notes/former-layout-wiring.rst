former: hand-over too slow on its extraction
============================================

The former's hand-over was timed on the schematic, whose nets carry only the
devices' own junctions. Drawn with the kit's devices in columns along m3
channels, the extracted former misses its clear margin at every corner. The
figures below are the former configuration's row (ring run of divider.sp,
cases = 4, the former extracted and its neighbours as schematics).

======  ===========================================  ==========  ==========  ==========
Step    Layout or circuit                            tt, ps      ss, ps      ff, ps
======  ===========================================  ==========  ==========  ==========
0       schematic                                    118.5       117.2       80.4
1       one device a column, straps from the         -173        (not run)   (not run)
        middle of each strip, 610 fF of wiring
2       nfet and pfet sharing columns, m1 bars       -7.4        -129.4      -17.4
        between neighbours, vias at the channel
        end of each strip, 491 fF of wiring
3       step 2's wiring, the set stacks, clear       7.2         -72.1       (not run)
        pfets and select inverters twice as wide
======  ===========================================  ==========  ==========  ==========

Step 3 scaled those 24 devices in step 2's extracted netlist and ran it
through the models configuration, where the selector is extracted too (step
2 read -45.3 and -143.1 ps there). Doubling the phase inverters as well gave
10.7 and -77.0 ps. With the devices' own diffusion and no wiring at all, the
margin is 101.1, 90.7 and 69.1 ps, so the hand-over leaves room for no more
than about a fifth of step 2's wiring at ss.

At tt each stage of the hand-over roughly doubles with the wiring: the phase
inverter 45 to 93 ps (each inner phase carries 20 to 22 fF, because it
reaches all four select groups), the new line's x falling 34 to 63 ps, the
old x rising 71 to 107 ps, and the old line falling 26 to 43 ps. The margin
moves about 6.5 ps per fF on the x nodes and 4 ps per fF on the inner phases
and select lines.

The fix is a denser drawing of the four select groups rather than more
resizing: each set stack as one diffusion with three gates, the x node shared
with the clear pfet and the select inverter by abutment, and the groups in a
ring, so that x of each line meets the clear pfet of the line before it. The
set stacks, clear pfets and select inverters are then to be widened, which
step 3 shows to be worth about 60 ps at ss. Until then the models
configuration simulates the schematic former, and the row stands in the
pending list.
