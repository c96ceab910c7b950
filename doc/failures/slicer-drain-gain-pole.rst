Lower drain precharge cut the preamplifier pole
===============================================

Starting the latch drains lower shortens their discharge after the edge.
Removing the drain equalizer, holding the tail with a 1.5 um NMOS or
weakening the drain precharge to 0.8 to 1.2 um each raised the drains'
differential gain while clk is low. The latch pair's gate-drain
capacitance, multiplied by that gain, took the preamplifier pole at
ss_cold from 3.51 GHz to between 2.2 and 3.2 GHz at a 0.65 V common mode.
The drains sit lowest at the 0.60 V common mode, where the pair's gate is
highest, so the pole falls there first.

The drain precharge PMOS are now 1.0 um and the drain equalizer 2.5 um,
which keeps the drain gain, and so the Miller load, no higher than before.
The pole at ss_cold is 3.77 GHz at 0.65 V and 3.37 GHz at 0.60 V, against
3.51 GHz and 3.33 GHz before.
