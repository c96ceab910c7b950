Two-finger latch NMOS raised the offset
=======================================

Drawing the cross-coupled latch NMOS as two fingers on a shared drain takes
junction capacitance off setb and resetb and saved about 4 ps at ss_hot.
The offset sigma of the 20 mismatch samples at tt, however, rose from
7.85 mV to 10.7 mV, with single samples moving by up to 17 mV. The same
change on the latch PMOS or on the output precharge PMOS moved the sigma by
less than 0.05 mV. The cause was not traced further.

The latch NMOS keep one finger and were widened from 1.2 um to 1.7 um,
which brought the sigma to 7.88 mV with the rest of the changes.
