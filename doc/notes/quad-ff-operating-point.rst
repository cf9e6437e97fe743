quad bench: operating point lost at ff, -40 C
=============================================

With the C²MOS divide-by-2, the former's phase inverters and the resized
sensor in place, the quad bench at ff (1.89 V, -40 °C) lost its operating
point in mismatch samples 1, 2 and 5 of the whole sign-off run: dynamic gmin,
true gmin and source stepping failed, and ngspice stayed in its transient
operating point for more than 8 CPU-minutes, where the run's time-out would
have ended it. The first form of the settled bench, with the earlier cells,
had found every ff operating point.

The divide-by-2 is held in reset at time zero, but its phases, its two
keeper pairs and its reset flop were left to the operating point. The deck
now starts the four phases at their reset levels (p0 and p270 low, p90 and
p180 high), which is the state the reset drives. With that, samples 1 and 2
found their operating point at once, and the 16 samples at ff met every row
(iq_error 1.87°, duty error 0.98 %, quad_frequency 0.28 %), as did the 16 at
tt (1.72°, 0.38 %, 0.18 %) (quad bench, signoff sim, schematic, 16 samples,
with other simulations sharing the machine). A global shunt resistance of
1 TΩ on every node (rshunt) also cured samples 1 and 2 and was not kept.
