former: request gate slow to recover at ss -40 C
================================================

At ss, -40 °C and 1300 MHz (divider.sp with cases = 1 and flow = 1300), the feedback period
at k = 2 held a third rotation. The ripple divider passes through the count 111 when it steps
from 100 to 011, which turned a branch of the pseudo-nMOS request gate on while sel was
high. dec fell to 0.11 V, and its 0.84/0.3 um pull-up, fighting the count inputs that were
still settling, brought it back only to 0.77 V before sel rose. en was left at 1.46 V, so
the foot of the set stacks stayed on and line 0 was set in a cycle that should not rotate.

dec is now a precharged gate. A 1.5 um pfet precharges it while sel is high, when the count
ripples, and a 4 um foot lets the count network evaluate only while sel is low, when the count
has settled. The pull-down of en has a second nfet gated by the complement of sel, so en holds
while dec precharges. A weak always-on pfet (0.42/1.0 um) gives dec a defined level in reset,
when sel stays low and the precharge never runs. Without it the first run after reset rotated
once in its first selector cycle. The en pull-up pfets were widened from 1.2 to 2.5 um, since
en now starts to rise only after dec evaluates and, at 1.2 um, reached only 1.53 V before sel
rose.
