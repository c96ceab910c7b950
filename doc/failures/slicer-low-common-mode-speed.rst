StrongARM too slow at a 0.60 V common mode
==========================================

A plain NMOS StrongARM, its tail switched to ground, took more than 250 ps
to separate its outputs by 0.5 V for a 5 mV input at ss_cold, before any SR
latch delay. At 1.14 V the NMOS and PMOS thresholds of minimum-length
devices nearly add up to the supply, so a cross-coupled pair regenerating
near mid-rail has a time constant of 45 to 55 ps, and the input pair draws
only about 15 uA per um at a 0.60 V gate. Wider input devices, other
latch sizes and an unprecharged input-pair drain changed little.

The tail is now pushed below ground during evaluation by a cap_cmim driven
from the clock, which raises the overdrive of the input pair and of the
latch NMOS. A 5 mV input is now resolved at every corner, but q and qb
reach full levels 480 to 515 ps after the edge at the slow corners, against
a 150 ps target. The tail, the input-pair drains and
the winning latch output reach about -0.45 V, so their junctions are
forward biased by that much for part of each cycle.
