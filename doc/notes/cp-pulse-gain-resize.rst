Pump current raised for pulse charge, and taken back
====================================================

The third review (R20) found that the pump's pulse charge, 79 % of its static
current, leaves the loop crossover under 1.5 MHz in several bands. As a first
attempt the up source and down sink were widened from four to five times their
diodes (pfet 40 um, nf 10; nfet 20 um, nf 5).

The cp bench at tt then gave 48.1 uA up and 49.9 uA down at vctl = 0.85 V,
33.3 fC for a 1 ns lead against 30.7 fC before, and an up/down mismatch of
-6.7 % at vctl = 1.25 V, outside the 5 % that the pump is held to. The gain
rose by 11 % and the match got worse, so the change was taken back. The fix
needs the pulse loss itself reduced (less charge left on the switched source
nodes) rather than more static current. R20 stays open.
