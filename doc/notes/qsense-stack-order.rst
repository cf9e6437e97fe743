XOR stack order and the sensor's systematic offset
===================================================

The first cut of the XOR and XNOR put the i-side input next to the output in
every series pair and the q-side input next to the rail. In benches/qsense.sp
at tt the averaged XOR minus XNOR read +63 mV at exactly 90 degrees, which is
2.9 degrees of false spacing error at 22 mV per degree. With I leading Q,
every XOR falling edge and every XNOR rising edge was triggered from the
rail-side device, which must first charge or discharge the stack's middle
node, so those edges came late and both gates moved the difference the same
way. The stack order was then chosen per edge, so that in each gate one
rising and one falling edge start from the output side and the other two
from the rail side, and each high or low pulse has both of its edges
triggered from the same position. The same deck then read -0.3 mV at
90 degrees (-0.014 degree).
