* ----------------------------------------------------------------------------
* clocks_held.inc : sampling phases held low, slicers in precharge
* ----------------------------------------------------------------------------
* Plain DC sources, because a pulse source limits the time step to its edges
* even at zero amplitude.

vck0   ck0    0      0
vck1   ck1    0      0
vck2   ck2    0      0
vck3   ck3    0      0
