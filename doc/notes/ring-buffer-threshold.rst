Ring: output buffer duty and swing
==================================

The ring nodes swing from the starved rail (about 0.55 to 0.65 V) to vdd, so
a plain inverter cannot take its input from them. With a standard pfet and
nfet, benches/ring.sp at tt showed an osc duty of about 30 % and a high level
of 1.45 V. The pfet_01v8 threshold of about 1.0 V put the switching point
well below the middle of the swing, and the nfet, never fully off, fought the
pull-up.

The buffer now uses a pfet_01v8_lvt pull-up (3 um, L 0.35 um) and a weak
nfet (0.6 um, L 0.5 um). Its threshold sits near the middle of the ring swing,
osc reaches both rails, and its duty was 46 to 54 % at the band and vctl
points checked (49.3 % in band 6 at 0.85 V). The duty trim takes up the rest.

That buffer has since been replaced by a duty servo, because the spread over
corners stayed with the ring's edge ratio (see the note on the output duty set
by the edge ratio).
