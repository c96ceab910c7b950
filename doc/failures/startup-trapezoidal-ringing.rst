Trapezoidal ringing in the well currents
========================================

The start-up bench reads the current between the well-bias block and the
wells through ammeters. At ff_cold its peak, 3.05 uA, came at the very end
of the 40 us record, where the lane had long settled. The current changed
sign at every time step while the supply moved by 0.1 mV, the point-to-point
ringing of the trapezoidal rule in a capacitor current.

The bench now uses Gear integration. The peak well current is 0.72 to
0.76 uA at every corner, the settling times moved by less than 10 ns, and the
first 20 ns, where the discharged uic state rings while the supply is below
25 mV, are left out of the peak.
