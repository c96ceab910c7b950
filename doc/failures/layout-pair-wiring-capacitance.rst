Wiring capacitance of the drawn pairs
=====================================

The first drawing stacked the five TIA stages in a column 12 um wide and
55 um tall, with the NMOS and PMOS rows 10.8 um apart and eight vertical
trunks between them. Every inner node ran across the channel on a track
beside the rail tracks of its band and then along its trunk, so extraction
gave 21 to 26 fF on each TIA inner node and 22 fF on each CTLE output. With both pairs
extracted, the lane at tt reached 2.44 GHz with 2.09 dB of peaking, against
2.95 GHz and 0.94 dB on the schematic, and the TIA loop kept 54.3 deg of its
64.5 deg.

Each pair is now one band. All rows sit on one centre line, NMOS on the left
and PMOS on the right of a channel, with the stages placed outward from it in
signal-flow order, so that the inner nodes are short local lines and only the
nets that join NMOS to PMOS cross the channel. Main wiring lies above the
centre line and replica wiring below it as its mirror image. The rails run on
Metal5 along the centre line, drains on Metal2 buses inside the rows, the
diode loads are joined over their gate ties, and the lines that pass over the
inner stages use Metal3 and Metal5 lanes of minimum width. The TIA channel
holds RF and RF2 side by side, and the CTLE channel only the well spacing,
with the degeneration resistors lying at the row ends.

The wiring capacitance of each node, as the sum of the extracted C elements
touching it, is given below for main and replica.

===============  =============  =============
Node             First drawing  One band
===============  =============  =============
TIA m1, r1       21.3, 21.8 fF  10.4, 10.4 fF
TIA m2, r2       25.5, 25.9 fF  11.9, 11.9 fF
TIA outm, outr   19.1, 19.1 fF  10.2, 10.3 fF
CTLE outm, outr  21.9, 21.3 fF  10.8, 10.8 fF
CTLE msn, rsn    5.6, 5.6 fF    4.8, 4.8 fF
CTLE msp, rsp    8.8, 8.5 fF    5.7, 5.6 fF
CTLE mln, rln    3.4, 3.5 fF    2.0, 2.1 fF
CTLE mlp, rlp    9.1, 8.9 fF    5.4, 5.3 fF
===============  =============  =============

The lane with both pairs extracted (signoff sim ac and tia_loop) gives the
bandwidth, peaking and loop margin below.

=======  ===========================  ===========================  ===========================
Corner   First drawing                One band                     Schematic
=======  ===========================  ===========================  ===========================
tt       2.44 GHz, 2.09 dB, 54.3 deg  2.80 GHz, 1.48 dB, 59.0 deg  2.95 GHz, 0.94 dB, 64.5 deg
ss_cold  1.77 GHz, 2.51 dB            2.05 GHz, 1.68 dB            2.20 GHz, 1.06 dB
ff_cold  3.07 GHz, 1.68 dB            3.51 GHz, 1.22 dB            3.61 GHz, 0.74 dB
=======  ===========================  ===========================  ===========================

The fingers themselves set a floor. The PCell's Metal1 strip on every drain
faces a source strip 0.35 um away and couples about 0.1 fF per um, so the
strips alone carry 4.4 fF on m1, 4.7 fF on m2 and 4.2 fF on the TIA output
before any strap or line is drawn, and each gate strap with its contacts
adds 0.4 to 0.6 fF. The aim of 6 fF on m1 and m2 is out of reach with these
PCells, and the peaking at ss_cold stays above 1.5 dB. From 1.69 dB there,
removing the wiring of m2 alone gives 0.97 dB, of the TIA outputs 1.26 dB,
of m1 1.29 dB and of every TIA signal net 0.48 dB. The CTLE outputs act the
other way. In an intermediate drawing, removing their wiring raised the
peaking at tt from 1.53 to 2.09 dB, because the CTLE's output pole then no
longer damps the TIA's peak.
