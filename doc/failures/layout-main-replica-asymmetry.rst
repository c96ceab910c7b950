Main and replica wired unequally
================================

With both pairs of the first layout extracted, the supply-to-differential
gain at tt was -21.9 dB against -39.0 dB on the schematic, and -19.3 dB
in the worst of 20 mismatch samples. Every main gate strap lay 0.36 um
below the diffusion and every replica strap 1.25 um below it, and the main
drain track was the first above the row and the replica one the third. The
main inner nodes therefore carried 2 to 4 fF more wiring (m2 23.7 fF
against r2 19.8 fF), and the two TIAs passed supply ripple differently.

Each row now alternates main and replica fingers (ABAB) and draws all
replica wiring below the diffusion as the mirror image of the main wiring
above it. The NMOS and PMOS rows of a band share a centre line, and their
lines into the channel use Metal3 and Metal4 so that they never cross. The
wiring of main and replica inner nodes then agrees within 2.5 % in the TIA
and 3.7 % in the CTLE, and the gain at tt is -37.5 dB, -24.9 dB in the
worst mismatch sample.
