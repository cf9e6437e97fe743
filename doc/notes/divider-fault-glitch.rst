divider: a glitch on fb stopped the measurement
===============================================

In the whole sign-off run the planted break-before-make fault failed
divider_count at five of its six corner and temperature runs (16 to 18 ratio
errors each), but at ff, 125 °C the divider measurement stopped with "fewer
than two p0 edges in the feedback period", so that run gave no figure and the
fault was not counted as caught. The broken hand-over had put a glitch on fb,
which closed a feedback period too short to hold two p0 rises, and the
measurement treated such a period as an unreadable record.

Such a period is a wrong count. The measurement now judges it as one, with the
oscillator period of the whole run standing in for its own, and fails only a
record with fewer than two p0 rises in all. Read again from that run's
record, the fault gives 75 ratio errors at ff, 125 °C, and the divider runs of
the working chain give the same figures as before. A test with a short fb
pulse before a feedback edge covers it.
