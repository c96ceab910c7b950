Precharge gate stalled halfway at the sampling edge
===================================================

The precharge gate follows the clk pin through a transmission gate, which
closes as the delayed clock rises. On its own it brought the gate only to
0.5 V, and the falling drains pulled it lower through the precharge PMOS,
so those devices stayed on for 60 ps into evaluation and fought the input
pair.

A PMOS driven by the inverted clk now finishes the rise, and the boost
driver and cap reset take their delayed clocks from that inverter rather
than from the RC node, whose load would otherwise move the precharge edge.
The gate still reaches the supply only 60 to 80 ps after the edge at tt,
which is part of why the resolve time misses its target.
