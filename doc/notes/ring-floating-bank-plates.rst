Band table read before the ring settled, not a bank effect
==========================================================

The first transistor lock runs (lock deck at tt, bands 12 and 6 picked from the
ring bench) settled with vctl at 1.35 V for N = 16 and 1.42 V for N = 20, above
the 0.45 to 1.25 V window, so each band ran about 10 % slower in the loop than
the ring bench had said. A check of the bias-fed ring with 300 ns of settling
gave, at vctl = 0.85 V, 1003 MHz in band 3, 967 MHz in band 4, 922 MHz in
band 5, 793 MHz in band 9 and 765 MHz in band 10, against 1134, 1100, 1042, 891
and 855 MHz in the 5 ns table, and the lock deck took bands 9 and 3 from it.

This note first blamed the floating lower plates of the open bank capacitors.
That was wrong. Band 15 has every switch closed and no floating plate, yet it
moved as much as band 0 (atilt-quad design review, R22), so the error came from
the bench's 5 ns read, which is corrected in the note on the early read.

The bank was checked again on the present cells with a scratch deck at tt
(vctl 0.85 V, ring fed by the bias cell, steady supplies) that ran the ring in
band 0, switched it to band 15 and back within one transient, and compared each
band with a fresh start. Band 0 ran 1299.2 MHz fresh and 1300.2 to 1301.6 MHz
after band 15, and band 15 ran 598.8 MHz fresh and 598.7 MHz after band 0, so
the bank keeps no memory worth a pull-up. A pull-up of 1 MOhm (res_xhigh_po) on
each open plate was tried. Its own capacitance slowed band 0 by 11 % and it
nearly doubled the ring bench's CPU time at ff, so it was removed.
