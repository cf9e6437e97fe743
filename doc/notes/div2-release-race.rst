div2: reset release racing the clock
====================================

The three-inverter release chain (see div2-start-at-top-clock) let go of the
master at whatever point of the clock the reset fell. In the divider bench's
ring case at ff (2168 MHz, band 0, vctl at vdd) the master then opened part way
into a transparent phase. The first p0 rise came 188 ps later than with a cell
without the chain, the first feedback period was 1.07 oscillator periods short,
and divider_overspeed read 1.

A first C2MOS cell took the release through a single clocked stage that could
only fall while clk was high, with a weak nfet to hold it. Its 1 um stack had to
discharge the gate of the 32 um freeze pfet, did not finish within a clk-high
phase, and stalled near 0.86 V for the following clk-low phase. The master was
then half open while the reset nfet on p270 was half on, p270 rose to only
0.5 V, and the latches settled with p0 = p180 and p90 = p270. div2_start read 2
at tt and 125 C, with the release 0.04 of a clock period after a clk rise. With
the stack widened to 2 um and the freeze devices driven through two inverters,
a release 0.29 of a period after a clk rise (late in clk high) still failed at
tt, 27 and -40 C, and at ff and 125 C, because the hold nfet completed the
release in the next clk-low phase.

The release now passes a flop on clk rising. The first latch samples rstb while
clk is low and the second passes it on while clk is high, each with a pfet that
sets it as soon as rst rises. rsync, the flop's output, can only fall at the
start of a clk-high phase, and two inverters then open the freeze devices and
let go of p270 within that phase. The master opens on the following clk falling
edge, and the first p0 rise comes on the clk rising edge after that. The reset
is still asserted at once. The flop's clock devices are balanced (1 um pfet and
0.5 um nfet on each of clk and clkb).

With the flop, div2_start reads 0 at tt, ss and ff at -40 and 125 C and at each
corner's own temperature (div2 bench, start = 1, schematic, nominal). In the
divider bench the first feedback period of the ring case at ff and -40 C
(2168 MHz) is 15.97 oscillator periods at k = 0, and divider_overspeed reads 0
at tt, ss and ff at -40 and 125 C (divider bench, schematic, nominal).
