Isolbox ring tied at one place
==============================

The first p-well test cell drew the kit's isolbox without its contact ring
and tied the ring to vdd through one ntap1, 1 um by 3 um, laid across the
ring's left side. LVS matched, but the kit's KLayout deck reported LU.d at
(6.045, 2.45), on the far side of the ring.

The ring is a single n+ diffusion, 0.57 um wide, that runs round the whole
box, and LU.d allows the diffusion of a well tie to reach at most 6 um
beyond its nearest contact. Round a 9 um by 7 um box, most of the ring is
further than that from a tap on one side.

The box is now drawn with cont_ring = "O", which contacts the ring on all
four sides under a Metal1 ring, and vdd is labelled on that metal. The
ntap1 on the ring was removed, since its contacts would fall on the ring's
own.
