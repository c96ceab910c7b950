Supply ripple at the TIA outputs turned differential under mismatch
===================================================================

Supply rejection met -20 dB nominally but reached -16.7 dB in mismatch
sample 12 at ff_cold, worst at 2 GHz. Both TIA outputs carried the supply
ripple in common at -0.8 dB at 2 GHz, so a few per cent of main-replica
mismatch was enough. An ideal 20 Ohm and 26 pF filter on the TIAs' supply
took the worst sample to -34 dB in a sweep.

Both TIAs now run from vddt behind 10 Ohm of rppd with 25 pF of NMOS gate.
The first try wired the NMOS decoupling device with its drain, not its
gate, on vddt, so it was an off transistor and filtered nothing; the gate
is on vddt now. The worst sample over 20 at each corner is -24.1 dB.
