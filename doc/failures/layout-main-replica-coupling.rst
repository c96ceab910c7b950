Main and replica drain tracks side by side
==========================================

In the first drawn pairs the drain tracks of main and replica ran side by
side on Metal3, 0.25 um apart, over both rows and across the channel. The
extracted CTLE had 9.9 fF between outm and outr, and the TIA 10.3 fF
between m2 and r2. With only the CTLE extracted the lane's bandwidth at tt
fell from 2.71 GHz on the schematic to 2.10 GHz, while the same netlist
without its wire capacitance gave 2.69 GHz.

A rail track between the two drain tracks, a track pitch of 0.8 um and
single fingers that turn their sources towards the other letter brought
the coupling to 2.4 fF and the bandwidth to 2.36 GHz. The redrawn rows
(layout-main-replica-asymmetry.rst) keep the two drain tracks on opposite
sides of the diffusion.
