former: reset lost to the wider select-line drivers
===================================================

In divider.sp at ss, 1000 MHz, the first feedback period after reset was 15.26 oscillator
periods long. The operating point at t = 0 had p0 high, so the window of line 1 was open and
x1 was pulled low before the divide-by-2 settled into its reset state. The reset nfet on s1
(1.5 um) had been sized to beat a 2 um select-line pfet, and after that pfet was widened to
3 um it no longer held s1 low. s1 sat at a middle level, its keeper held x1 low, and line 1
rose together with line 0 when reset was released. The same applied to x0, whose 2 um reset
nfet faced the clear pfet that had grown to 4 um.

The reset nfets on s1 and s2 are now 3.5 um and the one on x0 is 4 um, so each again beats
the device it overrides.
