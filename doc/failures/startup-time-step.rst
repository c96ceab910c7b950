Start-up bench limited to 12.5 ps steps
=======================================

The first start-up bench held the clocks with the same pulse sources as the
PRBS decks, at zero amplitude. A 1.5 us transient then took 93 s and
exactly 120,000 time points, whatever the tolerances, so 40 us would have
taken about 40 minutes.

ngspice limits the time step near every edge of a pulse source, even one
whose amplitude is zero, and the 25 ps edges set the step to 12.5 ps.

Held clocks are now plain DC sources (bench/clocks_held.inc). The 40 us
start-up run takes about 2 s.
