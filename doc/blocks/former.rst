former: control-impulse former
==============================

1. Design
---------

The former holds the selector's four select lines and moves the selection forward by one
phase in each selector cycle that is due to rotate, following the phase-switching principle
of the Low Power Programmable Frequency Divider for IEEE 802.15.4a Standard (Section II.B).
As that paper's Section II.D requires of its control impulses, the new line is asserted
before the old one is released. The cell has 152 transistors in seven groups.

- Phase inputs. Each inner phase m is made by one inverter (4/2 um) from the opposite outer
  phase p(m+180), so every divide-by-2 phase drives exactly one inverter and sees the same
  load whatever the set stacks hold. Everything below uses the inner phases.
- Select lines. Each line s_m is an output inverter (3 um pfet, 2 um low-threshold nfet) on a
  node x_m held by a weak keeper. Line m is cleared by a 4 um pfet on x_m gated by x_(m+1), so
  a line can only fall after its successor's node has fallen.
- Set stacks. Line m is set by three low-threshold nfets in series that pull x_m low: phase m
  on top, phase m-1 below it and the line's enable at the foot. The enable and phase m-1 are
  high before phase m rises, so the nodes under the top device are already discharged and the
  rising phase switches a single device.
- Line enables. A NAND and an inverter per line form the enable of line m from the token of
  line m-1 and the request en. Both settle during the selector cycle before the window.
- Tokens. Line m's token a_m is s_m passed through two transmission gates clocked by the
  phases themselves: the first is open while phase m+1 is high, the second while phase m is
  low. The token therefore holds, for the whole time phase m is high, the state the line had
  half an oscillator period before phase m rose.
- Request. dec is precharged while sel is high and evaluated while sel is low through a
  footed pull-down network of q1, q2, fb and the latched k. A latch makes en the complement of
  dec while sel is low and holds it while sel is high.
- Ratio latch. k passes through a four-bit latch that is open while the count (fb, q2, q1) is
  000 and closed otherwise.

Reset pulls x0 low and s1, s2 and token a1 low, and line 3 is cleared through x0. Each reset
nfet is wider than the device it overrides (4 um against the 4 um clear pfet on x0, 3.5 um
against the 3 um select-line pfets).

2. Ports
--------

The ports are listed below in netlist order.

=================  =========  ==================================================
Port               Direction  Use
=================  =========  ==================================================
vdd, vss           supply     vddd domain
sel                in         selector output, clocks the request
q1, q2, fb         in         divide-by-8 outputs, read as the count
k0, k1, k2, k3     in         rotations per feedback cycle, binary, 0 to 8
rst                in         high selects p0 alone
p0, p90, p180,     in         divide-by-2 phases, one inverter each
p270
s0, s1, s2, s3     out        select lines to the selector, active high
=================  =========  ==================================================

Each phase drives one 4/2 um inverter in the cell (6 um of gate), whatever the state of the
set stacks and token gates behind it.

3. Normal operation
-------------------

The phases here are the inner ones, one inverter delay behind the divide-by-2 outputs. Let
phase m be selected and rise at t = 0. en already holds the request, because it was
settled while sel was low, so the selector's own delay from phase to sel does not eat into
the window. Phase m+1 rises at T/2, and while both phases are high the stack of line m+1
conducts if its enable is high. x_(m+1) falls, s_(m+1) rises, and x_(m+1) then clears line
m. Both pass gates are on for a short overlap while both phases are high, so sel stays high
(make-before-break). The window closes when phase m falls at T.

A freshly set line cannot hand over again in the same selector cycle. Its token was taken
before its own phase rose, when the line was still low, so the enable of line m+2 stays low
while phases m+1 and m+2 are both high (T to 3T/2). The token of line m+1 becomes high only
after phase m+1 has risen again with the line selected, which is the next rising edge of sel.
No clear signal has to arrive in time for this, so a slow clear cannot cause a second
rotation.

4. Rotation pattern
-------------------

The request for a selector cycle is computed during the cycle before it, from the count u of
that cycle (u = 0 in the cycle whose sel edge raises fb, counting up to 7), and rotation
happens when u < k. The selection therefore rotates in the k selector cycles that follow the
one in which fb rises, and every feedback period contains exactly k rotations, so its length
is (16 + k/2) oscillator periods. The ripple divider counts down, so the binary value of
(fb, q2, q1) is 7 - u, and the request is

    d = k3 + k2 fb + (k2 + fb) (k1 q2 + (k1 + q2) k0 q1)

which dec evaluates as a single pull-down network with every count input at the top of its
branch. The ripple divider passes through transient counts just after each sel edge, which
is why dec is precharged during sel high and evaluated only during sel low.

The ratio latch is open during the cycle u = 7, whose request decides the first rotation of
the next feedback period, and closed during the other seven, so all eight requests of a
period use the same code. A ratio write therefore takes effect at the next feedback boundary,
or one period later when it lands during u = 7. In reset the count is held at 000 and the
latch follows k.

5. Reset
--------

The reset assumes the divide-by-2 reset state (p0 low, p90 and p180 high, p270 low), which the
phase inverters pass on to the inner phases unchanged. In that state only the window of lines
1 to 2 is open, and its token a1 is held low. The window of lines 3 to 0 opens on the first
p0 rising edge with a token that may be stale, but it can only set line 0, which is already
selected. sel stays low in reset, so dec is never precharged there, and a weak pfet holds it
high instead.

6. Timing
---------

The set margin runs from the new phase's rising edge at the divide-by-2 output to its select
line's rising edge, the overlap from the new line's rise to the old line's fall, and the clear
margin from the old line's fall to its phase's fall, all at half the supply. Each is the worst
over every hand-over of a run, and the rows divider_set_margin and divider_clear_margin hold
the least of them to 30 ps. The phase inverters sit in both paths, so the set margin includes
their delay and the clear margin loses it.

The divider bench drives the chain from the duty trim at code 32 with the top level's loads,
through a 200 ohm source with 60 ps edges at 800 and 1000 MHz, and from the ring fed by the
bias cell at band 0 with vctl at vdd. Each source run judges one feedback period for every k
from 0 to 8, and the ring run judges k = 0 to 4 after a 6 ns reset. Each new k is written in
the middle of a feedback period.

The table gives each run of the divider bench at every corner and temperature end (signoff
sim, one run each, schematic, nominal). These runs were made with an earlier form of the
bench that judged odd k at 800 MHz, even k at 1000 MHz and k = 1 to 4 from the ring. The
present form, run at ss, -40 °C, met every row with set and clear margins of 133.0 and
122.7 ps. Errors count wrong periods, failed hand-overs and sel
glitches of the run.

==========  ===========  ======  =======  ===========  =========
Corner      Clock, MHz   Errors  Set, ps  Overlap, ps  Clear, ps
==========  ===========  ======  =======  ===========  =========
tt, -40 °C  800          0       95.8     35.4         438.3
tt, -40 °C  1000         0       96.7     34.7         313.7
tt, -40 °C  1728 (ring)  0       101.4    34.9         96.2
tt, 125 °C  800          0       128.9    36.6         440.7
tt, 125 °C  1000         0       130.0    37.2         318.0
tt, 125 °C  1590 (ring)  0       139.2    36.3         113.3
ss, -40 °C  800          0       131.5    44.8         374.0
ss, -40 °C  1000         0       131.2    44.4         253.9
ss, -40 °C  1383 (ring)  0       136.7    44.7         115.4
ss, 125 °C  800          0       166.2    46.7         387.3
ss, 125 °C  1000         0       169.2    46.5         266.2
ss, 125 °C  1304 (ring)  0       176.8    46.1         121.5
ff, -40 °C  800          0       71.9     27.1         476.4
ff, -40 °C  1000         0       75.3     25.9         355.8
ff, -40 °C  2168 (ring)  0       79.9     25.2         77.5
ff, 125 °C  800          0       103.8    28.5         477.4
ff, 125 °C  1000         0       109.0    26.8         351.4
ff, 125 °C  1955 (ring)  0       118.5    26.0         96.3
==========  ===========  ======  =======  ===========  =========

The least clear margin of every corner is in the ring case, whose clock is the fastest. At
ff, -40 °C (2168 MHz, T/2 of 231 ps) the duty trim's high time places p90 244 ps after p0, so
two of the four windows are 217 ps long and the clear margin there is 77.5 ps. At ss, -40 °C
(1383 MHz) it is 115.4 ps, against the 30 ps of the plan. The least set margin is 71.9 ps (ff, -40 °C,
800 MHz). The hand-over itself, from the new phase's rise to the old line's fall, takes 175 to
215 ps at ss, 130 to 170 ps at tt and 100 to 140 ps at ff, longer when hot.

The first feedback period after reset depends on where the reset release falls against the
ring's clock. With the chain released 15 ns after the ring's supply ramp, the divide-by-2's
reset chain delayed the first fb edge in the ring case at ff, -40 °C (the divide-by-2's own
description). That first period came out 1.07 oscillator periods short, one ratio error, with
the former's earlier phase inputs, and 0.50 short but counted right with the phase inverters.
With the release at 6 ns the same case reads 16.50 oscillator periods at k = 1. The later
periods were never affected.

7. Layout
---------

The former is drawn in Magic by ``layout/former.tcl`` from the kit's devices, in four row
pairs, each a row of nfets, a channel of m3 tracks and a row of pfets, joined by m4
risers. From the bottom they hold the ratio latch and count detect, the request gate with
its latch and the four line enables, and the select lines 0 and 1 and then 3 and 2. An
nfet and a pfet share a column wherever their straps allow it, neighbouring terminals of
the same net are joined by m1 bars, and the lines sit in a ring, so the x node of each
line meets the clear pfet of the line before it across the centre or over one riser.
The drawn cell and its extraction are given below (``signoff run
signoff/former.toml``).

=============================  ==============
Figure                         Value
=============================  ==============
area                           2914.8 µm²
wiring capacitance             491.16 fF
each inner phase               20 to 22 fF
x nodes                        8.5 to 14.1 fF
select lines                   7.8 to 12.2 fF
sel, selb                      3.1, 6.7 fF
en, dec                        12.6, 14.6 fF
=============================  ==============

On this extraction the hand-over is too slow: the clear margin at the ring's fastest
clock misses its 30 ps at every corner (former configuration, row clear_margin), because
the wiring about doubles each of its stages. The figures, the resizing tried and the
intended denser drawing of the select groups are in the note on the former's wiring. The
models configuration therefore still simulates the schematic former, and the row stands in
the pending list.
