Rail via pads against the second-stage line
===========================================

The rails of the single-band rows run on an upper metal along the centre
line, with a via stack on every source strip whose intermediate pads are
0.38 um squares for the minimum metal area. The second-stage drain line
first rose to its Metal3 lane from a stack with pads of its own, 0.5 um
above the centre line, and DRC reported M2.b and M3.b against the rail pads
of the next source strip, 0.51 um away.

The rising line now takes no pads: its Via2 sits inside the Metal2 bus and
the Metal3 line is extended 0.15 um below the cut for the end enclosure.
