MIM tab on the neighbouring plate
=================================

With the tabs mended, LVS still counted three CTLE capacitors against four
and found msp and rsp joined. The two PMOS-side capacitors stood 1.6 um
apart, and the left one's tab, 1.2 um beyond its MIM, lay on the right
one's Metal5 plate, which extends 0.6 um beyond its own MIM.

Each capacitor's tab now points away from its neighbour.
