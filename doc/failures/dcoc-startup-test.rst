Start-up test that passed without the start-up circuit
======================================================

The first start-up check ramped vdd over 1 us from a discharged block. The
reference also started with its start-up devices removed, because the PMOS
diode gate begins at 0 V and conducts during the ramp, so the check could not
fail.

A second run was added. Bench switches hold the PMOS bias at vdd and the NMOS
bias at vss through the ramp, which forces the zero-current state, and
release them at 3 us. With the start-up devices the reference leaves that
state within 15 ns at every corner. Without them it is left to leakage and
the weak-inversion loop gain, and takes 1.2 to 3 us at tt, ss_hot and ff_cold.
At ss_cold it stays off for the rest of the run, the measurement finds no
event and the run fails.
