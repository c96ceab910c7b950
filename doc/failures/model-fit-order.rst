Front-end fit of the model at eight poles
=========================================

The first front-end fit used eight poles and refined its pure delay with a
bounded scalar search around the best of eleven delays from 0 to 100 ps.
`signoff sim` of model_fit at the four corners, drawn pairs extracted, fitted
tt and ss_cold within 4.0 and 4.4% of the ac response from 30 MHz to 20 GHz,
but missed ss_hot by 10.2% and ff_cold by 14.3%, so the bench refused both
corners. At ff_cold the error reached 9.5% below 10 GHz, inside the signal's
band.

The fit error is ragged in the delay, and the bounded search settled in a
local minimum next to a much better delay. Twelve poles, thirty relocation
iterations and the best delay of a 5 ps grid from 0 to 60 ps fit every
corner within 4.1% (tt 1.9%, ss_hot 2.1%, ss_cold 4.1%, ff_cold 0.9%), read
from the same ac records by measure/model_fit.py.

That was not the whole cause. When the model bench took the ac bench's own
record (100 points a decade from 10 kHz, the ac bench of commit 370fd6f) in
place of its own copy at 40 points a decade, the same twelve-pole fit missed
by 19% at tt and 42% at ss_cold, and it changed with every thinning of the
points. The least-squares matrix was ill-conditioned: the basis columns
1/(s-p) in rad/s lie ten decades below the direct term's column. The fit now
runs on s over the band's geometric mean frequency, and then six poles
follow the ac response within 0.2% at tt, ss_hot and ss_cold and 0.6% at
ff_cold, whatever the point density (measure/model_fit.py on the ac records
of the same `signoff sim` runs). Eight or more poles then reach machine
precision but place poles near 1 MHz, below the band, which move the fitted
dc gain by up to 45%.
