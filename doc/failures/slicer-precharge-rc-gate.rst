Precharge gate from an RC alone was too slow, buffered too variable
===================================================================

With the precharge PMOS in series with a PMOS on the clk pin, the pin
itself ends precharge at the sampling edge, so the pre node only has to
fall 50 to 75 ps after the clk fall. Driven by an rppd from the pin into
the precharge gates, pre fell 302 to 304 ps after the rising edge at every
corner, but its ramp left the precharge PMOS half on for most of the
precharge phase. The rising output also pulled pre up through the gate
capacitance of those PMOS, and the winning output was still below ground
at the next edge at ss_cold. Two inverters after the RC gave a sharp edge
but moved it from 318 ps at ff_cold to 366 ps at ss_hot.

The RC now has a low impedance (under 1 kOhm into an NMOS gate capacitance
and the gates of wide precharge PMOS), so the rising outputs barely move
pre, and the precharge PMOS on the supply side are wide enough to conduct
with their gate halfway down. pre falls 310 to 319 ps after the rising
edge over the corners, inside the 300 to 325 ps window.
