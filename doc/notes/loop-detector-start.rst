loop: detector started with up held
====================================

In the loop bench at ss, 125 °C vctl rose from its 0.93 V preset to 1.67 V in
the 0.3 µs before the divider's release, with hold tied low and no reference
edge yet (loop bench, schematic). The rise took about 20 ns to reach 1.56 V,
which is the pump's current into C2 alone, and then crept on as C1 charged
through R. The detector's latches had come out of the operating point with up
asserted, a state that holds until an fb edge resets it. At tt and ff the
operating point found the idle state, so only ss showed it. The loop then
locked in 1.46 µs from a vctl far from its preset, and the run simulated
3.1 µs.

The deck now starts both latch outputs of the detector at their idle level,
as after a detector reset. With it the loop at ss locks in 0.381 µs from the
release, the reference spur is -60.19 dBc and the model's error on the ratio
step 2.81 %, in a run of 2.05 µs that took 18 CPU-minutes with other
simulations sharing the machine (loop bench at ss, schematic).

On the chip the logic asserts hold during its bias wait, which presets vctl
whatever state the detector starts in. The loop bench ties hold low so that
vctl keeps the preset that the comparison starts from.
