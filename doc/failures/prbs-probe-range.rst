Probe slicer steps did not bracket the sampling instant
=======================================================

The probe slicer of the PRBS runs first stepped its input from -60 to
+100 ps around its clock edge. The preamplified slicer samples its input
about 60 ps before the edge, so every step was early and the post refused
the record, which also hid the bit errors and power of that run. At ss_cold
the old slicer's decisions near its instant were scattered by its slow
latch, and 15 of 81 cycles fell off the best split.

The steps now run from -190 to +98 ps in 3 ps steps, and a probe that gives
no clean instant leaves only the eye width unmeasured, so its row fails
while the other figures of the run stand.
