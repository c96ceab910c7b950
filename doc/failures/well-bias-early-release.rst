Well bias released during the supply ramp
=========================================

The first supply detector took the replica's self-biased node, which sits
near half the supply, and released the wells at about 0.8 V of a 1 us ramp.
The replica was still slow at that supply, so the loop drove both wells to
the clamp and came back only after the ramp ended: 0.356 V of forward bias at
tt against the 0.15 V it regulates to.

The detector now compares 0.40 of the supply, filtered by 0.26 us, with the
reference's own gate voltage, so release comes after the ramp at every
corner. A second attempt held the loop target at zero and let it rise
through an RC, but the amplifier then sat saturated for a microsecond and
the bias settled at 3.8 us, after the DC loop. The target is now held at the
replica's own sense level during the hold, so the amplifier stays linear, the
bias rises from zero at about 0.25 V/us and settles 1.0 to 1.4 us before the
DC loop.
