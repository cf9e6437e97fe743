div2: phase duty moving with the corner
=======================================

With the 0.84 um data nfets, the obuf bench (div2 from ideal clocks through
200 ohm, real selector, former and buffers) gave a p0 duty of 51.3 to 51.7 %
at ss against 49.9 % at tt. The fall of each phase was 100.6 ps at ss and
77.7 ps at tt, while its rise hardly moved (84.1 and 80.5 ps). The narrow data
nfet has to overcome the keeper's pfet, and that contest is weakest at ss and
125 C.

The data nfets were widened to 1.5 um, which cut the spread of rise minus fall
over tt, ss and ff from 24.5 to 13.3 ps (div2 bench with ideal clocks). Wider
data pfets and narrower clock nfets widened the spread again, and a weaker
keeper nfet took it to 27 ps, so neither was kept. The clock pfets were raised
from 16 to 24 um to speed the rise, which left rise minus fall at 19.4, 6.2 and
20.6 ps at tt, ss and ff. The remaining offset is taken up in the output
buffer (see obuf-first-stage).
