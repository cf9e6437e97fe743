dtrim: load channels cut off at ss, -40 C
=========================================

With standard-threshold nfets as loads, the step at ss, -40 C was 2.2 to 2.4 ps
inside each group but 2.94 and 3.01 ps at the bit 4 and bit 5 boundaries
(scratch deck, ideal 1 GHz source). A load's channel holds only while
the node stays a threshold below the gate, and at ss, -40 C that point came
close to the receiver's switching level, so part of each load dropped out
before the delay was set, by an amount that depended on the code. The loads are
now lvt, and the same deck gave 2.08 to 2.50 ps at that corner.
