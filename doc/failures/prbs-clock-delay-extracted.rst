Sampling delay on the extracted lane
====================================

These are `signoff sim` prbs runs at tt and ff_cold on the design of
commit b5569ce, with both pairs extracted. With the drawn pairs in the
lane, the effective sampling instant of the slicers sits 43 ps before the clock edge at tt and 34 ps before it at
ff_cold. Around it the tt eye spans -43 to +50 ps and the ff_cold eye -101
to +12 ps, so the ff_cold instant is close to the right edge of its eye.

Moving the clock 15 ps earlier (clock_delay 378 ps) gave ff_cold 27 ps on
the right, but the tt run then made 2 errors in 490 bits, with its instant
31 ps from the left edge of a 14 mV eye. The tt eye is the small one and
must stay near its centre, while the ff_cold eye is 26 mV high and steep at
its edges. The clock delay stays at 393 ps, where both runs make no error.
