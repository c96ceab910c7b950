Drawn pairs closed the eye at tt
================================

With both pairs drawn and simulated from their C-only extraction in every
lane bench, the tt PRBS run made 29 errors. Its eye at vp and vn was 7 mV
at the best phase against 17.7 mV on the schematic. The extraction holds
10 to 12 fF of wiring on each TIA inner node and 10.8 fF on each CTLE
output, which took the TIA's damping (peaking 1.2 dB at tt) and lowered the
CTLE pole from 7.5 to 5 GHz. A lower RF2 or a smaller slicer pair regained
1 to 2 mV of worst-case eye in sweeps on the extracted netlists, not enough.

The lane benches run the schematic with estimated wire loads again, as the
specification holds the PRBS row, and the drawn pairs are judged by their
own configurations. The lane on the extracted pairs stays pending.
