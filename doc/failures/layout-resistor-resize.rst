Shorter RF2 stripe broke its link to the first-stage drain
==========================================================

RF2 was first lowered to 3.2 kOhm by shortening its rppd from 7.0 to
6.15 um. The Metal4 link from its far end to the first-stage bus is placed
from the stripe's end, so it landed on the second-stage lane and LVS merged
m1 with m2. The stripe keeps its 7.0 um length and is 0.57 um wide instead.
The wider stripe then broke Sal.b and Sal.d next to RF, and its centre moved
from 1.35 to 1.385 um, where both salicide blocks merge.
