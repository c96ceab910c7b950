Precharge edge moved too far over corners
=========================================

The precharge edge must fall 50 to 75 ps after the clk fall, which allows
a spread of 1.5 between the slowest and the fastest corner. A delay made
of inverters moved by a factor of 1.9 between ss and ff_cold, and an
inverter that sensed a slow RC ramp added the same spread on top of the
RC.

The delay is now an rppd into an NMOS gate capacitance, whose value falls
with thicker oxide as the resistor rises, so the RC alone moves by about 6%
over the corners. A wide PMOS in the precharge transmission gate, gated by
the RC node itself, starts the precharge before the sensing inverter has
switched. The delay runs from 50 to 74 ps, a spread of 1.47, so the margin
is about 1 ps at ff_cold and ss_hot.
