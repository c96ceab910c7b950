Faster latch made errors in the lane
====================================

A faster StrongARM was tried to bring the 5 mV resolve time under 150 ps
at ss_hot. Its output equalizer was gated by the clock pin instead of pre,
which had held the latch back for about 60 ps into evaluation. The latch
NMOS grew to 1.7 um, devices that share a drain on the latch and SR nodes
got two fingers, the drain precharge was weakened to 1.0 um with a 2.5 um
drain equalizer, the latch pair grew to 2.7 um and the cascodes shrank to
5 um. In slicer_resolve (schematic) it reached 143.6 ps at 0.60 V and 147.4 ps at
0.72 V at ss_hot (184.4 and 181.8 ps before), with the kick under 0.12 mV,
the input capacitance under 6.93 fF and an offset sigma of 7.88 mV at tt.
A 1.5 um tail hold in place of the 1 um one had been tried on the way, and
slowed the 0.72 V common mode to 157 ps, because the held pair then carried
less current.

In the lane, with both pairs extracted (`signoff run` of
signoff/margin_receiver.toml on commit cd56ad8, then `signoff sim` prbs
runs of that commit with the clock delay changed), its effective sampling
instant at tt moved from 43 to 55 ps before the clock edge, while ff_cold stayed at
34 ps. The tt PRBS run made 8 errors at the clock delay of 393 ps, and 2
errors at 400 and 405 ps, where the tt eye lay around the instant as it did
for the earlier latch without errors. At those delays ff_cold made 35 and
77 errors. No clock delay served both corners. A second variant with 3 um
cascodes, their gate at 0.90 of the supply, reached 143.5 and 148.1 ps at
ss_hot and a preamplifier pole of 4.5 GHz at ss_cold, but at 393 ps it made
2 errors at tt and 21 at ff_cold on the extracted lane (`signoff sim` prbs
on commit b5569ce with that slicer in place).

The slicer keeps the one-finger latch of revision 3 with its pair at
2.4 by 0.13 um. The resolve rows stay open at ss_hot and ss_cold.
