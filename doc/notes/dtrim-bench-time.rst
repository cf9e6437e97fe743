dtrim: bench run time
=====================

The dtrim bench steps all 64 codes in one run at a 5 ps time step and reads
each code on one clk pulse. The codes were set every 2.4 ns, without regard
to the osc phase, so that the pulse read for a code (the first osc pulse
starting 0.25 ns or more after the change) always ended 0.35 ns before the
next change, whatever the phase (see the note on the read window). Near
1 GHz that spends about 0.4 ns a code on the worst phase.

1. Codes in step with osc
-------------------------

The run now halts at each code change, finds the last osc rise, and sets the
next change 0.6 periods plus 0.7 ns after the rise of the pulse being read,
two periods after the previous change. The pulse read then starts about
0.7 ns after its code is set and ends about 0.8 ns before the next one, at
every code, and a code takes two periods (1.92 to 2.10 ns over the corners)
in place of 2.4 ns. The run halts for good after the last code's pulse.

The 30 ns of settling before code 0 stay. A run with 16 ns read codes 0 to 7
up to 1.1 ps high, while the duty servo was still settling (vdcc moved from
1.027 to 1.070 V and back to 1.046 V in the first 60 ns at ss, -40 C).

2. Result
---------

The table compares the bench before and after at ss, -40 C, where the step
row is tightest (dtrim bench, schematic). Other simulations shared the
machine, so CPU times are a little high.

==================  ===========  ===========
Figure              Before       After
==================  ===========  ===========
step_max_ps         2.8          2.79
step_min_ps         2.4          2.4
range_min_ps        80.4         80.26
trim_step_ps        2.591        2.591
fosc_mhz            982.54       982.54
CPU time            CPU_BEFORE   CPU_AFTER
==================  ===========  ===========

No code's added high time moved by more than 0.2 ps.

The other corners after the change are given below (dtrim bench, schematic,
the last sign-off run's value in parentheses), with the CPU time of each run
while other simulations shared the machine.

===========  ===============  ===============  ===============  ========
Corner       step_max_ps      step_min_ps      range_min_ps     CPU, s
===========  ===============  ===============  ===============  ========
tt, -40 °C   2.14 (2.2)       1.7 (1.61)       61.57 (61.4)     53.3
tt, 125 °C   1.8 (1.8)        1.5 (1.5)        51.12 (51.1)     50.5
ss, 125 °C   2.2 (2.2)        1.9 (1.8)        62.54 (62.5)     51.8
ff, -40 °C   1.86 (1.89)      1.37 (1.4)       49.33 (49.5)     56.3
ff, 125 °C   1.5 (1.6)        1.3 (1.2)        43.77 (43.8)     51.1
===========  ===============  ===============  ===============  ========
