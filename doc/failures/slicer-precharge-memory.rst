Incomplete precharge repeated the previous decision
===================================================

Once the tail boost takes the winning output, the drains and the tail
about 0.45 V below ground, precharge has to lift them by 1.6 V in the 190
ps between the precharge edge and the next sample. With output precharge
only, the winning side's drain and the tail hung on that output through
the conducting latch NMOS, and at ss_cold the output that had won started
the next cycle 78 mV lower than the other. An input alternating between
+15 mV and -15 mV at the latch then gave the same decision every cycle.

The drains got their own series precharge pair, and a PMOS on pre joins
the two outputs and the two drains during precharge. The tail is also held
at ground while clk is low (see slicer-preamp-kick-offset), so the drains
settle against the input pair to a level set by the input rather than by
the previous decision.
