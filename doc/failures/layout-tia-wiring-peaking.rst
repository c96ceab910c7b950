TIA loop margin taken by the wiring
===================================

With the drawn TIA pair extracted, the phase margin of the TIA loop at tt
falls from 65.7 deg on the schematic to 55.5 deg, and the lane's peaking
with both pairs extracted rises from 0.83 dB to 1.99 dB against 1.5 dB.
The wiring adds 19 to 26 fF to each inner node. Setting every wire
capacitance of the extracted netlist to zero restores 65.7 deg. Zeroing
only m2 and r2 gives back 6.9 deg, only the outputs and RF returns 5.4 deg
and only m1 and r1 1.5 deg.

Narrower Metal2 stubs (0.2 um against 0.26 um) gained 0.6 deg, and track
pitches of 0.65 and 1.0 um changed the margin by 0.3 deg or less.
Reordering the channel trunks so that inm no longer runs beside m1 gained
nothing and put the RF stripes' SalBlock against Sal.b. Most of the wiring
on m2 and the outputs is the tracks across the 10.8 um channel and the
rail tracks beside them, which the interleaved rows need. The loop itself
must allow for this wiring: the layout alone does not bring the peaking
back under 1.5 dB.
