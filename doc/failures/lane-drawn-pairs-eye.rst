Drawn pairs closed the eye at tt
================================

With both pairs drawn and simulated from their C-only extraction in every
lane bench, the tt PRBS run made 29 errors. Its eye at vp and vn was 7 mV
at the best phase against 17.7 mV on the schematic. The extraction holds
10 to 12 fF of wiring on each TIA inner node and 10.8 fF on each CTLE
output, which took the TIA's damping (peaking 1.2 dB at tt) and lowered the
CTLE pole from 7.5 to 5 GHz. A lower RF2 or a smaller slicer pair regained
1 to 2 mV of worst-case eye in sweeps on the extracted netlists, not enough.

Most of the loss was the TIA loop's. Lumped onto the schematic one node at a
time (scratch pulse-response runs outside the repository), the wiring of m1, m2 and the TIA outputs each took 4 to 5 mV of
worst-case eye at tt, and that of the CTLE about 1 mV. The wiring lowers the
loop's inner poles, so the response rang.

The fix is a feedback capacitor of about 6 fF across each RF (xcfm and xcfr,
cap_cmim drawn over their own RF). With both pairs extracted the TIA loop's
margin rose from 61 to 74 to 77 deg, the peaking fell to none, and the tt
PRBS run on the extracted pairs (`signoff run signoff/margin_receiver.toml` on the design of commit b5569ce)
made no error with a 14.0 mV eye at vp and
vn and 93 ps of horizontal eye. The bandwidth fell from 2.63 to 2.09 GHz at
tt, which the eye does not need. The lane benches now run the drawn pairs
from their extraction.
