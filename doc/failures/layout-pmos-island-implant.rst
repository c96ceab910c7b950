PMOS islands with pSD notches between them
==========================================

In the single-band rows every finger pair is an island of its own, 0.6 um
from the next, which cuts the coupling between drain strips that face each
other across the gap to less than half. The pmos PCell draws pSD 0.18 um beyond its
diffusion, so neighbouring PMOS islands left 0.24 um of pSD space between
them, and DRC reported pSD.b (0.31 um) at every gap of the PMOS row.

The PMOS row now carries one pSD rectangle over all its islands and dummies.
NMOS rows need no such cover, since nSD is derived.
