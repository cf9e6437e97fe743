Lock bench run longer than its measurement
==========================================

Each lock run simulated 2.4 us at 20 ps steps, about 12 minutes at tt, and a
slower machine took over 30 minutes a run. Lock came at 1.09 and 1.11 us, so
most of the run was the 1 us of held lock that the measurement asked for and
the margin behind it.

Fix. The hold is 0.4 us, which is longer than the loop's slowest time
constant (about 0.25 us, the tail of the lock transient at tt) and holds the
loop bench's spur window, so a lock that is reached is seen to hold. The run
stops at 1.6 us, so a lock up to 1.2 us is still judged, and power is averaged
over the last 0.4 us, 20 whole reference periods in lock.

At tt the runs locked in 1.086 us at ratio 16 (held 0.514 us) and 1.106 us at
ratio 20 (held 0.494 us), with 4.255 mW at ratio 20 (lock bench, tt, 27 °C,
schematic). Each run took 11.6 to 11.8 minutes of wall time, 20.8
CPU-minutes for the two, on a machine where about ten simulations shared
eight cores. The start of the lock transient is the ring-start lift (see that
note), which a later release would leave out of the run. The deck has not been
changed that way.

The ring now starts at its running levels, lock comes at 0.41 and 0.59 us,
and the run stops at 1.2 us (see the note on the run time of the loop and
lock benches).
