Dtrim: centring code 32 on the falling edge
===========================================

To save the separate offset stage, the code 32 offset was moved onto the
trimmed node's falling edge by cutting its pull-down to 0.5 um. The pfet gate
loads hardly act above 0.8 V, so that edge stays independent of the code.
benches/dtrim.sp at tt then gave a duty of 68 % at code 32. With only the
fixed node capacitance on that edge, the pull-down would have had to shrink
to about 0.15 um to give the 180 ps needed.

The offset stage was restored. Its pull-up is 0.42 um with a length of
0.55 um, which puts code 32 at 49.7 % duty.
