Stronger tail hold slowed the 0.72 V common mode
================================================

A 1.5 um tail hold NMOS in place of the 1 um one lowered the drains at the
sampling edge, and the slicer resolved in 146 ps at ss_hot with a 0.60 V
common mode but in 157 ps at 0.72 V. The preamplifier outputs sit about
0.12 V lower at 0.72 V, so the held input pair carries less current, and
the drains started the cycle at 0.73 V against 0.56 V at 0.60 V.

The tail hold stays at 1 um. The drains are lowered by a weaker drain
precharge instead, which depends less on the common mode, and the latch
pair was widened to 2.7 um. The ss_hot resolve time is now 143.6 ps at
0.60 V and 147.4 ps at 0.72 V.
