Latch gate charge turned preamplifier mismatch into offset
==========================================================

With the tail left floating while clk is low, it rose to about 0.45 V, and
at every sampling edge the boost took it to -0.45 V. The gate charge of
the latch's input pair pulled both preamplifier outputs down by about 0.3
V, diluted the held difference by about a third, and the mismatched loads
and cascodes recovered from that step differently. With a 3 um^2
preamplifier pair, whose static offset is 2.7 mV, the slicer's offset
sigma was 6.7 to 7.0 mV at tt over 12 and 20 samples, and a larger latch
pair did not lower it.

An NMOS on the inverted clock now holds the tail at ground while clk is
low. The latch's input pair stays in inversion, so its gate charge hardly
changes at the edge, and during precharge it works against the drain
precharge PMOS as a second static gain stage. The same slicer gave 3.0 mV
over 12 samples, and the preamplifier pair could shrink.
