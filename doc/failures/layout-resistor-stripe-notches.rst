Resistor stripes of unequal length side by side
===============================================

RF and RF2 were first placed 0.86 um apart (0.36 um of poly between them).
DRC reported Sal.d four times: where one stripe ends and its neighbour
goes on, the end head's GatPoly, which lies outside its own SalBlock, came
0.16 um from the neighbour's SalBlock against 0.20 um.

At 0.9 um the SalBlocks abut and Sal.d cleared, but pSD.b, EXTB.b and
EXTB.c then found notches under 0.31 um at the same places, between the
pSD and EXTBlock that each PCell draws round its own stripe.

pSD and EXTBlock are now drawn as one rectangle over each group of stripes,
in the TIA and in the CTLE, where the 1 um stripes stand 1.4 um apart.
