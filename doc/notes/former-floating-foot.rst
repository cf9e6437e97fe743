former: charge sharing through the set-stack foot
=================================================

The four set stacks shared one foot node, pulled to vss by a single nfet gated by en. At k =
0 and 1300 MHz (divider.sp, tt) the selection rotated in about one selector cycle in three
(overspeed_errors = 8, mean ratio 16.31). While en was low the foot floated near 0 V, and
whenever a stack's token and window were on, its x node shared charge with the foot and the
other stacks' internal nodes and fell far enough to flip the weak keeper. A pfet now pulls
the foot to vdd while en is low, and the token transistor was moved to the top of each
stack, so an x node only meets internal nodes of its own stack when its line may hand over.
The same deck then counts 16 with no errors.
