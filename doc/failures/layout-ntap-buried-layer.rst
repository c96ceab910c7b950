Nwell tie too near the isolbox
==============================

The CTLE channel was first drawn at the well spacing alone: isolbox and
nwell 1.8 um apart (NW.b1), with the vnw ntap1 strips 0.6 um inside the
nwell. DRC reported NBL.c and NBL.d across the channel. The ntap1 PCell draws
its own nBuLay, which then stood 2.56 um from the isolbox's nBuLay against
3.2 um for buried layers of different nets.

The channel is now 2.0 um of well spacing, and the ntap strips start 1.4 um
inside the nwell edge that faces the isolbox.
