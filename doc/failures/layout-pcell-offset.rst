PCells placed at the origin
===========================

A trial cell placed an rppd, a bent rppd, a cmim and a ptap1 at whole-micron
offsets, written as db.DTrans(3, 0) and the like. KLayout reads a DTrans of
two whole numbers as a rotation code and a mirror flag, so all four cells
landed at the origin, turned and mirrored. DRC reported Sal.d, Sal.e,
CntB.b, Gat.d and M1.b where they overlapped, and LVS found one resistor and
no capacitor.

The p-well test cell escaped only because its offsets were written with
decimals and its isolbox sits at (0, 0). Its placement function now passes
the offset as db.DVector(x, y), and the trial cell then passed DRC and LVS
with the PCells as drawn.
