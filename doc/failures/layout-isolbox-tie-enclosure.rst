P-well tie short of the buried layer
====================================

The vpw ptap1 strips along the long sides of the TIA isolbox were first
inset 0.5 um from the box's inner edge. DRC reported nmosi.b at their ends:
p+ diffusion in the isolated p-well needs 1.24 um of nBuLay around it, and
the buried layer stops 0.65 um outside the inner edge.

The strips are now inset 0.6 um. The same rule sets the NMOS diffusion's
distance from the inner edge, so the rows now stand 0.6 um inside it
instead of 1.8 um as before, which narrows by 1.2 um the channel that
every drain line crosses.
