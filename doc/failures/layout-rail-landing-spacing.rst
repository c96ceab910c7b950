Rail landings of adjacent bands too close
=========================================

The PMOS rails of two adjacent bands land on the vddt trunk with 0.4 um
Metal3 pads. With 0.3 um between bands the pads were 0.2 um apart, and DRC
reported M3.b at four places.

Bands are now 0.4 um apart.
