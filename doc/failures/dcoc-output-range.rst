Error amplifier output range too narrow for the sink
====================================================

A five-transistor error amplifier (NMOS pair, PMOS mirror, output on the
pair's drain) could not turn the sink off. Its output cannot fall below the
tail node, which sits at the common mode less one pair Vgs, about 0.52 V at
ff_cold with a 0.72 V common mode. The degenerated sink already carries 20 uA
at a 0.46 V gate at that corner, so a low photocurrent could not be
cancelled.

The amplifier was changed to a symmetrical OTA. Both pair currents are
mirrored to an output branch of its own, which swings from about 0.15 V to
within 0.15 V of vdd whatever the common mode. The sink now covers below
0.01 uA to more than 75 uA at every corner, and the tail keeps its headroom.
