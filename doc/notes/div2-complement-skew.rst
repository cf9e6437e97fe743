div2: complement phases trailing by 100 ps
===========================================

The first divide-by-2 used differential latches with clocked nfet data stacks, cross-coupled
inverters and an inverter buffer on each phase. In the divider bench at tt (divider.sp, k =
0, 1000 MHz) the node pulled down by the stack switched 40 ps after the clock edge and its
complement, pulled up only by the cross-coupled pfet, 140 ps after it. Each phase therefore
rose about 70 ps earlier than it fell, which spoils the output duty cycle and the overlap of
complementary phases that the former's tokens rely on. The latches were rebuilt as clocked
inverters that drive both nodes at once, with a weak cross-coupled keeper for static hold.
Rise and fall now differ by under 1.5 ps at 800 and 1000 MHz in the div2 bench at tt.
