Diode tie vias off the drawing grid
===================================

The diode-connected loads join their drains on Metal2 over the Metal1 ties
between each gate contact and the drain strip beside it. The Via1 on each
tie was first placed at the exact middle of gate and strip, 0.1275 um from
the strip, and DRC reported via1_drw_Offgrid, metal2_drw_Offgrid and V1.a
(a via cut narrowed by the rounding) at every tie.

The tie position is now rounded to the 5 nm grid.
