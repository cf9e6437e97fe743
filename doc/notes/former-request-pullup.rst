former: request gate too slow to rise
=====================================

At k = 7 and 1000 MHz (divider.sp, tt) the chain divided by 20 instead of 19.5, and after a
first fix k = 1 at 1300 MHz divided by 17 instead of 16.5. In a selector cycle that must not
rotate, the request node dec has to rise through its clocked pull-up while sel is low. The
ripple divider also passes through transient counts just after each sel edge, so dec is
often pulled low during sel high and must recover in the next sel low as well. Static k
transistors tied several internal nodes of the pull-down network to dec, and the pull-up
(first 0.42/0.6 um) brought dec only to 0.9 to 1.2 V in time, so en was left half discharged
and the foot stayed on. The network was rearranged so that a count input sits at the top of
every branch and an off count input isolates everything below it, and the pull-up was raised
to 0.84/0.3 um with 2 um pull-down nfets to keep its low level down. dec now reaches at
least 1.76 V before sel rises in both cases, and both count right. en was later changed from
a node precharged while sel is low to a latch that follows dec while sel is low, so a
half-risen dec can no longer leave en half discharged after the sel edge.
