Channel trunks on the strap stacks
==================================

The track pitch was raised from 0.55 to 0.8 um to reduce the coupling
between tracks, and the channel trunks, which shared the constant, moved
out by the same amount. In the CTLE the outer trunks then met the via
stacks of the gate straps at the row ends: DRC failed and extraction
stopped with "the ports outm and outr are shorted".

The trunk pitch is now a constant of its own.
