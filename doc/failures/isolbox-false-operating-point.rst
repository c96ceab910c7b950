False operating point of the isolated p-well
============================================

With the well-bias block in place, ngspice's operating point put the p-well
at -7.3 to -8.4 V at some corners, with a reported junction current of
5e12 A. The same happens with the kit's isolbox alone and a resistor to
ground, at -3.1 V through 300 Ohm and -8.5 V through 100 kOhm. The inner p-well diode's breakdown (bv 9.7 V, nbv 0.1)
and the reverse diode with n = 100 let Newton's iteration settle on a point
that no current balance allows, and the default reltol of 1e-3 accepts it.

The first cut tied the p-well to ground through 300 Ohm and happened to
converge. A nodeset or reltol=1e-4 gives the true point. The well_bias bench
prints the smaller of the two biases as well, and its row fails below
-10 mV, so a false point cannot pass unseen.

The offset bench met the same false point in mismatch sample 4 at ss_cold,
where the operating point failed outright ("timestep too small"). The bench
now runs at reltol=1e-4, which gives 1.2 mV for that sample.
