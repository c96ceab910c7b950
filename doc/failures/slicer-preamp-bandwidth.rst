Preamplifier bandwidth fell to 1.3 GHz with the latch pair held on
==================================================================

Holding the latch's tail at ground during precharge keeps the latch's
input pair in inversion, so its full gate capacitance loads the
preamplifier outputs while the slicer tracks. With 7 kOhm loads and an
8.8 um cascode, the preamplifier's gain was 2.7 to 4.0 but its bandwidth
only 1.2 to 1.5 GHz over the corners, which the resolve and offset benches
do not show because their inputs are held for hundreds of picoseconds.

The loads were halved to about 3.6 kOhm, the tail resistor with them, the
cascodes narrowed to 6 um, and the input pair made 6.4 um by 0.35 um at the
same area, so that it carries the doubled current at ss_cold. The
bandwidth is now 2.6 to 3.4 GHz and the gain 2.3 to 3.5, at 1 to 2 fF more
input capacitance.
