Dummy capacitor landed on the replica strap
===========================================

In the first TIA pair the bottom plate of the 25.5 fF dummy was stacked
from Metal5 down to a Metal3 pad beside the capacitor, to be taken to vss
from there. LVS stopped with "the ports inr and vss are shorted". The pad
lay on the Metal3 line that carries the replica first stage's gate strap
(inr) across the channel at that height.

Both plates of every MIM now end on Metal4 pads, and the bottom plate goes
to the vss trunk on Metal4, which no other wiring of the pairs uses there.
