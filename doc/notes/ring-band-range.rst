Ring: band range at the corners
===============================

With the bias-fed ring and a fixed load of 2.5 x 2.5 um, benches/ring.sp at ff,
-40 °C put the bottom of band 15 at 835 MHz, above the specification's 800 MHz,
while ss at 125 °C reached 1091 MHz at the top of band 0. The range from band 0
to band 15 was wide enough, but it sat too high, and the bank's share of the
node capacitance was too small for ff to reach 800 MHz.

The bank unit was raised from 1.45 to 1.65 um (30 % more capacitance on every
bit) and the fixed load set to 2.6 x 2.6 um, and R3 was shortened from 56 to
44 um to keep the overlap above 7 % with the larger steps. The lowest band now
reaches 695 MHz at ff, -40 °C and 759 MHz at ff, 125 °C, the highest 1126 MHz at
ss, 125 °C, and the least overlap is 8.1 % (ss, 125 °C), in benches/ring.sp on
the schematic.
