Losing latch node tripped the SR latch at tt
============================================

The SR latch's drivers sit on the latch nodes themselves: a PMOS on the
winning node pulls one output up, and an inverter from the other node
pulls the opposite output down. With the latch PMOS at 0.2 um, chosen for
speed at ss_hot, the losing node dipped to 0.39 V at tt and recovered
slowly, so its inverter switched almost fully and the SR outputs fought
for about 60 ps. The slicer resolved in 182 to 192 ps at tt, slower than
at ss_cold.

The latch PMOS are now 0.4 um, which restores the losing node before its
inverter switches. The tt resolve time fell to 142 to 151 ps and the
ss_hot one to 199 to 219 ps. A lower inverter threshold was tried too and
slowed the winning side at ss_hot by 30 ps.
