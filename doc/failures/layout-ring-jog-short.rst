RF return jog across the isolbox ring
=====================================

In the symmetric TIA pair the far end of RF (fbm) is joined to its column
by a Metal1 jog. With the NMOS rows ending 4.5 um left of the channel
centre, the outermost column at -3.15 um lay over the Metal1 of the
isolbox ring, and LVS reported fbm and vdd shorted.

The rows now end 5.4 um either side of the centre, which keeps every Metal1
jog in the channel 0.3 um or more from the ring.
