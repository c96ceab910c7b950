Output equalizer on pre held the latch back in evaluation
=========================================================

The PMOS that joins setb and resetb during precharge had its gate on pre.
Because pre rises through its RC, it was still at 0.2 V at the sampling
edge and reached 0.5 V only 60 ps later, so the equalizer conducted
through the first part of evaluation and shorted the latch as it began to
regenerate. Widening it from 0.5 um to 2 um, to clear the previous
decision sooner, took the ss_hot resolve time from about 187 ps to 208 ps.

The output equalizer is now gated by the clk pin, so it turns off on the
sampling edge itself, which saved about 15 ps at ss_hot. The drain
equalizer stays on pre, because it also sets the preamplifier load (see
slicer-drain-gain-pole).
