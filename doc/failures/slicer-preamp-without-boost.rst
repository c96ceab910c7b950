Preamplifier alone left the latch at mid-rail
=============================================

The first cut of the faster slicer put a static NMOS preamplifier in front
of an unboosted StrongARM, so that the latch's input pair saw a common mode
near 0.9 V instead of 0.60 V. With 20 mV at the latch input and ideal
precharge, the buffer after the latch still switched 150 to 194 ps after
the edge at ss_cold. The input pair discharged the drains quickly, both
outputs then fell together to about 0.45 V, and from there the
cross-coupled pair regenerated with NMOS and PMOS both near threshold.
Wider latch devices, longer latch NMOS (lower threshold) and a higher input
common mode moved this by less than 20%.

A higher input common mode only sets how fast the outputs collapse. The
regeneration needs more gate drive on the latch NMOS, so the tail is still
pushed below ground by a cap_cmim. With an ideal -0.4 V tail the same latch
switched in 63 ps, and the cap_cmim boost was kept.
