Bias: bypass missed after a short power-down
============================================

en is the logic's power-down complement, so the bias can be taken low for
about a microsecond and brought back. The bypass timer's capacitor CT was
emptied only through RT into en, with a time constant near 2.3 us, so after a
short power-down n_tm was still above the trip point of the timer inverter and
the bypass never closed. The cores restarted behind the unbypassed filter
(RF with CF, near 5 us), and the tail current was still well short of its
settled value when the logic's bias wait ran out.

With the 0.3, 1 and 3 us power-downs of benches/bias.sp (en low 30 us after
settling, tail current read 0.6 us after en rises again) the unchanged cell
read the errors given below, from the schematic.

=========== ======== ======= =======
Point       0.3 us   1 us    3 us
=========== ======== ======= =======
ss, 125 °C  6.4 %    19.8 %  3.3 %
ff, -40 °C  9.5 %    28.5 %  0.3 %
ff, 125 °C  8.8 %    26.3 %  0.4 %
=========== ======== ======= =======

The 1 us case is the worst because the cores have drained by then while CT
still holds most of its charge. At 3 us CT is low enough for a partial bypass.

An inverter on en (MI1, MI2) now drives n_off, and the nfet MT3 across CT
empties it while en is low, so every en rise starts the timer from zero and
gets the whole 1.5 us bypass. MT3 is 1 um by 0.5 um. A 0.15 um device was
tried first and its leakage through RT raised the supply current at ff, 125 °C
by 0.13 %, which the longer channel removes. With en high MT3 is off, and i_cp,
i_osc, vmid and the supply current at every corner and temperature end are
unchanged to five digits.

The bias bench at tt, ss and ff at -40 and 125 °C, from the schematic, now
reads a worst error of 0.08 % (tt, -40 °C) against the 1 % of the row
bias_repower. The start-up times of the en-step copy moved by 0.1 to 0.7 %
(startup_iosc_us) and up to 5 % (settle_iosc_us, 12 ns), which is within the
resolution of the bench's time step at the en edge. The en step itself is
unchanged by the fix, because CT was already empty then.
