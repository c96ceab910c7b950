Well-bias comparator that sensed the replica's trip point
=========================================================

The first bias loop compared two devices driven from the replica's
self-biased node: a PMOS copy of the replica PMOS against a degenerated NMOS
four times wider, a constant-gm cell with the rppd in its source. Over 40
mismatch samples at tt the well bias had a sigma of 68 mV, of which 62 mV came
from the replica alone. A shift of the trip point moved the two sensing
currents in opposite directions, while the comparison changed by only 46 uA
per volt of well bias, so the replica's mismatch was multiplied into the
bias.

The replica now carries its own current through an rppd in its NMOS source,
and the error amplifier compares that drop with the constant-gm reference
current in a second rppd of the same kind. Mismatch then acts through the
replica current only, and the sigma fell to 20 mV at tt, 14 mV of it from the
replica.
