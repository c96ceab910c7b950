SR latch loading gave the slicer hysteresis
===========================================

With the NAND SR latch driven straight from the StrongARM outputs, the
offset bench found +2.1 mV or -2.1 mV at tt without mismatch, following
the latch state it started from. The NAND whose output has to switch loads
its input through Miller coupling while the StrongARM is still
regenerating, which favours the held decision. Moving the StrongARM inputs
to the foot of each NAND stack did not remove it, and smaller NANDs only
scaled it down.

Each StrongARM output now drives two small inverters before its NAND. The
offset without mismatch is within the 0.08 mV bisection step, whichever
state the latch starts in, at the cost of about 45 ps of resolve time.
