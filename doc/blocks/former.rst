former: control-impulse former
==============================

1. Design
---------

The former holds the selector's four select lines and moves the selection forward by one
phase in each selector cycle that is due to rotate, following the phase-switching principle
of the Low Power Programmable Frequency Divider for IEEE 802.15.4a Standard (Section II.B).
As that paper's Section II.D requires of its control impulses, the new line is asserted
before the old one is released. The cell has 69 transistors in four groups.

- Select lines. Each line s_m is an output inverter on a node x_m held by a weak keeper.
  Line m is set by a stack of four nfets (token of line m-1, phase m, phase m-1, shared
  foot) that pulls x_m low, and it is cleared by a pfet on x_m gated by x_(m+1), so a line
  can only fall after its successor has risen.
- Tokens. Line m's token a_m is s_m passed through two transmission gates clocked by the
  phases themselves: the first is open while phase m+1 is high, the second while phase m is
  low. The token therefore holds, for the whole time phase m is high, the state the line had
  half an oscillator period before phase m rose.
- Request. A clocked pseudo-nMOS gate (dec) computes the rotate request for the next
  selector cycle from q1, q2, fb and k while sel is low. A single-clock latch stage makes en
  the complement of dec while sel is low and holds it while sel is high, and an inverter
  drives the shared foot of the four set stacks from en. The two stages form a TSPC latch
  that closes on the rising edge of sel.
- Reset. rst pulls x0 low and s1, s2 and token a1 low, and line 3 is cleared through x0.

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
p0, p90, p180,     in         divide-by-2 phases (window and token clocks)
p270
s0, s1, s2, s3     out        select lines to the selector, active high
=================  =========  ==================================================

Each phase drives the same load in the cell: two stack nfets of 1.5 um and four transmission
gate devices of 0.42 um.

3. Normal operation
-------------------

Let phase m be selected and rise at t = 0. en already holds the request, because it was
settled while sel was low, so the selector's own delay (about 225 ps at tt from phase to
sel) does not eat into the window. Phase m+1 rises at T/2, and while both phases are high
the stack of line m+1 conducts if a_m and en are high. x_(m+1) falls, s_(m+1) rises, and
x_(m+1) then clears line m. Both pass gates are on for a short overlap while both phases are
high, so sel stays high (make-before-break). The window closes when phase m falls at T.

A freshly set line cannot hand over again in the same selector cycle. Its token was taken
before its own phase rose, when the line was still low, so a_(m+1) stays low while phases
m+1 and m+2 are both high (T to 3T/2). The token of line m+1 becomes high only after phase
m+1 has risen again with the line selected, which is the next rising edge of sel. No clear
signal has to arrive in time for this, so a slow clear cannot cause a second rotation.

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
branch. The ripple divider passes through transient counts just after each sel edge, so dec
may fall during sel high, and its clocked pull-up restores it while sel is low. k is read
live and is not registered at the terminal count, so a change of k can give one feedback
period with a count between the old and the new ratio.

5. Reset
--------

The reset assumes the divide-by-2 reset state (p0 low, p90 and p180 high, p270 low). In that
state only the window of lines 1 to 2 is open, and its token a1 is held low. The window of
lines 3 to 0 opens on the first p0 rising edge with a token that may be stale, but it can
only set line 0, which is already selected.

6. Timing at tt
---------------

The figures below come from divider.sp at tt with k = 8, measured at 0.9 V over 15 rotations
per line. The set delay runs from the new phase's rising edge to its select line's rising
edge, the overlap from the new line's rise to the old line's fall, and the clear margin from
the old line's fall to its phase's fall.

=========================  ========  ========  ========
Figure                     800 MHz   1000 MHz  1300 MHz
=========================  ========  ========  ========
set delay, max (ps)        157       155       152
overlap, min (ps)          69        69        69
clear margin, min (ps)     396       275       164
=========================  ========  ========  ========

With k = 1 and k = 7, where a rotating cycle follows cycles that did not rotate, the set
delay reaches 178 ps and the clear margin at 1300 MHz falls to 133 ps, so the old line falls
about 250 ps after the new phase rises, inside a window of 385 ps. The slow corner has not
been simulated. If the hand-over slows there by the factor of 1.5 to 1.7 usual for these
devices, it takes 375 to 425 ps, so the window at 1300 MHz is not expected to hold at ss,
and the hand-over must be made faster before the corners are closed.
