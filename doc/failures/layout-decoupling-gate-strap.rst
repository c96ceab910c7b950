Decoupling gate strap short of the row
======================================

The Metal1 strap over the gate contacts of xcdec's rows was first drawn
from the row's first finger to the vddt trunk at x = 16.5 um. A row of 20
fingers of 2 um reaches 47.9 um, so DRC reported 35 contacts without Metal1
(Cnt.h, M1.c and M1.c1), and their gates would have floated.

The strap now spans the whole row, and the via to the trunk sits on it.
