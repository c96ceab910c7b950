Bench currents lost at the second operating point
=================================================

The first body-bias bench kept the drain currents of its first op as
vectors and used them after the second op, with the wells forward biased.
ngspice opens a new plot for every analysis, so the old vectors were no
longer found and every corner ended with 'RHS "nmos_zero*1e6" invalid'.

The currents of the first op are now kept in control variables
(set nmos_zero = "$&nmos_zero"), which outlive the plot, as dcoc_sweep does
for its start-up threshold.
