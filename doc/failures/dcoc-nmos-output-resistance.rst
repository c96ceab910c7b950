Low error amplifier gain from the NMOS output mirror
====================================================

The first symmetrical OTA reached only 40 dB of DC gain. The output
resistance of sg13_lv_nmos near 0.75 uA is about 5 MOhm and hardly improves
with channel length (gds near 0.2 uS from L = 0.5 um to 8 um), while the PMOS
output device is ten times better. The low gain also gave a systematic
offset of 1 to 2 mV that moved with the sink gate voltage across corners,
because the output and diode sides of the NMOS mirror ran at different Vds.

A cascode was added to the NMOS mirror, biased by its own diode branch with
wide weak-inversion cascode devices whose low Vgs keeps the bottom devices in
saturation. The gain rose to 55 to 59 dB and the systematic offset fell to
0.2 to 0.5 mV.
