dtrim: trim step above 3 ps at ss, second attempt
=================================================

To shorten the slow edge of the trimmed node, bits 4 and 5 were moved onto
the split node (see dtrim-ring-drive), with the split stage given a weak
pull-up and a strong pull-down like the trim stage. The bit 0 to 3 loads were
shortened to 0.23 um and bits 4 and 5 set to 4.4 and 8.8 um.

The dtrim bench gave a mean step of 2.28 ps and a largest of 4.75 ps at tt
(smallest -2.05 ps), and 2.93 ps mean and 4.95 ps largest at ss (125 C). The
steps at the bit 4 and bit 5 boundaries move with the corner in a different
way from the others, because the two nodes have different drivers and
thresholds. The limit was not met.
