Model eye above the transistors' eye
====================================

These are `signoff sim` runs of the model bench at the four corners on the
design of commit 8756af4, drawn pairs extracted. The model's noise-free eye
at the slicer input lies above the transistors' eye on the same PRBS7 record
at every corner.

=========  ==========  ================  =========
Corner     Model, mV   Transistors, mV   Error
=========  ==========  ================  =========
tt         15.29       14.02             9.1%
ss_hot     2.02        0.13              1468%
ss_cold    -6.11       -8.92             31.5%
ff_cold    26.93       23.21             16.0%
=========  ==========  ================  =========

The front-end fit is not the cause. The fitted and the measured ac responses,
applied to the same periodic PRBS7 current in numpy, give eyes within 0.1 mV
at tt. Kickback is not the cause either. The run with the clocks held
(prbs_held at tt from make kickback, on circuits and layout unchanged since
commit b5569ce) opens 14.06 mV at
the same instants, against 14.02 mV clocked.

Against the model's wave, the transistors' wave at tt has a gain of 0.994 and
a residual of 0.79 mV rms on a 20.7 mV rms signal, most of it between 1 and
3 GHz. At 4 uApp (a scratch run of the prbs deck at tt with 18 and 22 uA
levels) the eyes are 2.79 mV and 2.95 mV, an error of 5.8%, so about half the
tt error grows with the swing. The regression of that residual on the supply
gives 0.013 V/V at the tone, twice the 0.0059 V/V of the ac run.

The same bit of the pattern, sampled in different periods of the record,
varies by 0.74 mV rms in the transistors (prbs_held at tt, the same with
the clocks running) and by 0.06 mV in the model. The variation is
broadband, and a regression on the supply explains two thirds of it: the
tone moves the front end's gain by about 1 per volt and its delay by about
-335 ps per volt, 280 ps behind the supply. An ac run at vdd plus and minus
15 mV shows only -0.14 per volt and -11 to -29 ps per volt, because the
well bias and the DC loop settle to a slow supply step.

The second attempt added this modulation to the model, fitted from a
separate transient of the lane with a 1.5 GHz sine photocurrent and the
tone (bench/model_supply.sp): 0.84 per volt and -371 ps per volt at tt. The
model's bit-to-bit variation then follows the transistors' (0.65 mV rms,
correlation 0.90), but the eyes moved little (`signoff sim` of the model
bench on commit 555e09f):

=========  ==========  ================  =========
Corner     Model, mV   Transistors, mV   Error
=========  ==========  ================  =========
tt         15.17       14.02             8.2%
ss_hot     1.89        0.13              1371%
ss_cold    -6.43       -8.92             27.9%
ff_cold    26.83       23.21             15.6%
=========  ==========  ================  =========

With the six-pole fit of doc/failures/model-fit-order.rst (model bench at
the four corners on commit 78fc910) the errors are 9.3% at tt, 1530% at
ss_hot, 25.2% at ss_cold and 16.0% at ff_cold. The closer fit moved no
error by more than 2.7 points.

The rest is the large-signal response. At ff_cold the transistors' bit
values fit the model's with a gain of 0.946 and residuals up to 5.5 mV on
the strongest zeros, which a model linear around the 20 uA operating point
cannot follow. At ss_hot the transistors' eye is 0.13 mV, and 15% of it is
20 uV, which no model of this lane can resolve until the lane's own eye
opens.
