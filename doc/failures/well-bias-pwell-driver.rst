P-well driver current at the clamp
==================================

The p-well is driven from a PMOS mirror whose input is a copy of the nwell
driver. In the first netlist that input had no resistor in series, so at the
slow corners, where the control sits at the supply, it drew about 300 uA and
the block exceeded its 0.5 mA. The p-well bias also stayed 25% below the
nwell bias, because the narrow copy and the wide driver did not carry the
same current density.

The mirror input now has 10.3 kOhm in series, which holds it near 50 uA at
the clamp, and both sides are built from equal units, three against one on
each side. The two biases agree within 5 mV at tt. At the clamp the PMOS
units still drop 50 mV, so the p-well rests about 12 mV below the nwell.
