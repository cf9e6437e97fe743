Band table read before the bank settled
=======================================

The first transistor lock runs (lock deck at tt, bands 12 and 6 picked from the
ring bench) settled with vctl at 1.35 V for N = 16 and 1.42 V for N = 20, above
the 0.45 to 1.25 V window, so each band ran about 10 % slower in the loop than
the ring bench had said.

The ring bench measures each band 5 ns after start. A bank capacitor whose
switch is open leaves its lower plate floating, and that plate takes far longer
than 5 ns to reach its steady level, so the bench saw less bank capacitance than
the loop does. A check of the bias-fed ring with 300 ns of settling gave, at
vctl = 0.85 V, 1003 MHz in band 3, 967 MHz in band 4, 922 MHz in band 5,
793 MHz in band 9 and 765 MHz in band 10, against 1134, 1100, 1042, 891 and
855 MHz in the 5 ns table.

Fix for the lock deck: bands 9 (N = 16) and 3 (N = 20), from the settled check.
The ring itself still needs either a defined level on open plates (a pull-up or
an inverter on each lower plate) or a ring bench that settles the bank before it
measures. Until one of them is in, the 5 ns band table in the ring description
is not the loop's.
