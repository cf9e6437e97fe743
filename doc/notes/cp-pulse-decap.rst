Pump pulse gain raised by larger bias decaps
============================================

The model bench's pump deck (model/decks/pump.sp, tt, schematic) gave a charge
slope of 31.6 fC per ns of fb lag against a static 39.4 uA, so on real detector
pulses the pump delivered 79 % of its static current. The charge was linear in
the lag from -1 to +1 ns, so the loss is a current that is low for the whole
pulse, not a slow start. Each pulse steps the source of the up source MP3 (and
of the down sink MN4) by about 0.8 V, and the step couples through the gate
capacitance into the bias gates n_bp and i_cp. The 10 x 10 um decaps held those
gates only against part of the step, and the bias diodes take far longer than a
pulse to restore them.

The decaps MP8 and MN11 were made 40 x 10 um (four fingers). The cp bench at tt
then gave 34.0 fC for a 1 ns lead against 30.0 fC before, with the aligned
offset down from 0.96 to 0.26 fC and the static currents, match and hold
settling unchanged. A trial at 120 x 10 um gave 35.9 fC, so the rest of the
loss has another cause and larger decaps buy little. The 40 um size was kept.

With the higher pulse gain the model bench gave 2.25 to 2.45 MHz across
corners, but a phase margin of only 50.1° at ss, because the ring's lag behind
vctl (3 to 6 ns) and the sampling delay take more phase as the crossover rises.
The output mirror was therefore cut from 4 to 3.5 times its diodes (MP3 28 um,
seven fingers; MN4 14.2 um, whose width balances the up source at 0.85 V). The
cp bench at tt gives 35.3 uA up and 35.2 uA down at 0.85 V, a match of +3.5,
+0.3 and -2.8 % at 0.45, 0.85 and 1.25 V (it was +1.6, -1.5 and -4.6 %), and
31.1 fC for a 1 ns lead.
