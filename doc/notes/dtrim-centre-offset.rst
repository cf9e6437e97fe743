dtrim: code 32 short with equal stages
======================================

With both trimmed stages sized alike (3.8 um pull-ups), code 32 gave a clk duty
of 46.8 % at tt and 45.5 % at ss, -40 C against 49.7 and 49.5 % at osc (dtrim
bench), 29 ps short at tt and 39 ps at ss, -40 C. The receivers, buffers and
splitter delay the edge that follows the rise of osc more than the other edge.
The pull-up of ``early`` is now 2.95 um against 3.6 um for ``late``, and code 32
sits within 4.5 ps of osc's duty at both temperature ends of every corner.
