dtrim: trim step above 3 ps at ss, third attempt
================================================

With the lag stages in place (see dtrim-ring-drive), the bit 0 to 3 loads were
shortened to 0.21 um, and bits 4 and 5 reduced to 3.85 and 7.55 um to match
the shorter unit step, which trades range for step.

The dtrim bench gave 1.97 ps mean and 4.8 ps largest at tt, 2.46 ps mean and
4.3 ps largest at ss (125 C) and 1.74 ps mean and 6.75 ps largest at ff
(-40 C). The range fell to about +-62 ps at tt, +-78 ps at ss and +-55 ps at
ff, short of the planned +-90 ps. The mean step now meets 3 ps at every
corner, but the steps at the bit 4 and bit 5 boundaries do not, so the row
dtrim_step stays open. A segmented trim, with the upper bits decoded into
equal units on both nodes, would remove those boundaries and has not been
tried.
