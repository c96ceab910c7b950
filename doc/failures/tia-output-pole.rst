TIA output pole below the loop crossover
========================================

The first TIA had three inverters inside RF (12 kOhm) and RF2 (3 kOhm)
around the middle one, with nothing else on the TIA output. Its loop gain
was 33 dB at dc and crossed 0 dB at 2.2 GHz with -24 deg of phase margin,
and the closed loop peaked by 17 dB at tt.

The TIA output is loaded only by the output inverter's own output
resistance and RF. Its pole sits near gm3/(17 C_out), below 1 GHz for any
size of the output inverter, because the inverter's intrinsic gain is near
17. The loop therefore had two poles below its crossover.

A diode-connected inverter now loads each TIA output. The output stage's
gain becomes gm3/gmd, about 1.3, and its pole moves above 5 GHz at tt. RF
was lowered to 5.2 kOhm and RF2 to 1.63 kOhm to keep the phase margin near
70 deg.
