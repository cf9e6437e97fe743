dtrim: code changes reaching the pulse being read
=================================================

Single codes read high or low by 1 to 3 ps in a pattern that repeated every 4 to
19 codes, as the code change drifted against the osc phase (dtrim bench,
ss, -40 C and ff, 125 C, dwell 1.8 to 3.0 ns). The next code reached the slow
edge of the pulse being read when that edge was launched less than about
0.35 ns before the change. Reading the second of two pulses showed the same
errors, while the first was clean. The bench now reads one pulse that starts at
least 0.25 ns after the code is set and leaves 0.35 ns after its falling edge,
with a dwell of 2.4 ns.
