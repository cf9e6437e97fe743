Decision offset set by the XOR gates' narrow nfets
==================================================

The sensor bench used to read the offset from the two averages at 90 deg, so
the comparator's own offset never entered it, and it reported a sigma of
0.28 deg. benches/qsense.sp now finds the I/Q skew at which iq_late turns,
through the StrongARM, on a slow skew ramp fed through a buffer-like source
and 200 fF spines. With the cell as it was (XOR, XNOR and complement inverters
at 0.5/0.15 um n and 1/0.15 um p, latch at 1/0.15 um), 16 mismatch samples at
tt gave a sigma of 0.42 deg (`signoff sim signoff/atilt_quad.toml qsense
--corner tt --samples 16`, schematic).

To find the devices, the mismatch of every device outside one group was
scaled away in scratch copies of the netlist (the kit's mismatch falls with
the square root of the instance's mult, which changes nothing else), and the
same 8 seeds were run for each group at tt. The sigmas below are on the
ramp's 0.125 deg grid, so the smaller ones are upper bounds.

=====================================  ===========
Group alone                            sigma (deg)
=====================================  ===========
XOR and XNOR devices                   0.27
complement inverters                   0.16
StrongARM input pair and tail          0.12
StrongARM latch                        0.12
reset switches and SR latch            0.06
averager resistors and capacitors      0.00
=====================================  ===========

The 0.5/0.15 um nfets have a sigma Vt near 44 mV by the kit's formula, and
each millivolt moves an edge by about 0.07 ps on a 100 ps spine edge. The
gates and inverters were first made four times larger in area at twice the
length (n 1/0.3 um, p 2/0.3 um) and the latch 2/0.3 um. The sigma fell to
0.24, 0.28 and 0.22 deg at tt, ss and ff, but the mean moved to -0.31, +0.05
and -0.47 deg, because the slower gates upset the stack order's cancellation
of the gate delays. At 0.15 um and four times the width the averages, read
nominal in the bench's second mode, were equal at -0.26 deg at tt (the first
design: -0.07 deg). The cell now keeps 0.15 um and doubles the width
(n 1.0 um, p 2.0 um), which keeps the delays close to the first design.
With these sizes the sigma is 0.237, 0.263 and 0.194 deg at tt, ss and ff
over 16 samples, and at ss the gates and inverters alone still give
0.217 deg and the pair 0.127 deg.
