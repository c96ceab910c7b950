Wider latch pair cut the preamplifier pole at 0.60 V
====================================================

A 3.0 um latch input pair, with 4.5 um cascodes and their gate raised to
keep the gain, resolved in 142 ps and 146 ps at ss_hot and kept the
preamplifier pole at 3.54 GHz at ss_cold with a 0.65 V common mode. At
0.60 V, where ampp and ampn sit highest, the pole was 2.90 GHz against
3.33 GHz before. A 3.4 um pair lowered the 0.65 V pole to 3.2 to 3.35 GHz
with the cascode and drain equalizer sizes tried.

The latch pair is 2.7 um and the cascodes 5 um, with the cascode gate at
0.82 of the supply. The pole at ss_cold is 3.37 GHz at 0.60 V and
3.77 GHz at 0.65 V, and the gain is not below its earlier value at any
corner or common mode.
