Joined names in a synthetic record header
=========================================

The test records of the PRBS measurement wrote each column name padded to
15 characters. When the slicer inputs were probed one level deeper
(v(xlane.xcore.vp), 17 characters), two names ran together and every
record was refused for a missing column.

ngspice itself always leaves a space between names. The test writer now
joins the padded names with a space, as ngspice does.
