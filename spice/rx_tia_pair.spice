* ----------------------------------------------------------------------------
* rx_tia_pair.spice : main and replica three-inverter TIAs
* ----------------------------------------------------------------------------
* RF ends on fbm and fbr so that the loop can be broken at the port. The
* replica input carries the 25.5 fF dummy that stands for photodiode and bond.
* Both inner nodes after the input inverter carry a diode-connected inverter,
* so that stage gains are ratios of like devices and track over corners.
* Every NMOS sits in the isolated p-well (vpw), every PMOS in the biased
* nwell (vnw).

.subckt rx_tia_pair inm inr fbm fbr outm outr vnw vpw vdd vss

* ----------------------------------------------------------------------------
* Filtered supply of both TIAs
* ----------------------------------------------------------------------------
* Mismatch between main and replica turns the common-mode supply ripple at
* the TIA outputs, near 0 dB at 2 GHz, into a differential one. The filter
* takes that ripple down by about 15 dB above 300 MHz.

xrfil vdd  vddt vss  rppd w=20u l=0.58u                     ; 10 Ohm, 15 to 30 mV drop
xcdec vss  vddt vss  vss  sg13_lv_nmos w=1000u l=2u ng=100  ; about 25 pF of gate, short channel for low ESR

* ----------------------------------------------------------------------------
* Main TIA
* ----------------------------------------------------------------------------

* input inverter
xm1n  m1   inm  vss  vpw  sg13_lv_nmos w=10.4u l=0.13u ng=4  ; gm1 near 4 mS, noise of the input stage
xm1p  m1   inm  vddt vnw  sg13_lv_pmos w=20.8u l=0.13u ng=4  ; 2x NMOS puts the trip point near 0.6 V

* middle stage with RF2 and diode load
xm2n  m2   m1   vss  vpw  sg13_lv_nmos w=6.4u  l=0.13u ng=2
xm2p  m2   m1   vddt vnw  sg13_lv_pmos w=12.8u l=0.13u ng=2
xm2dn m2   m2   vss  vpw  sg13_lv_nmos w=2.8u  l=0.13u ng=2  ; gain gm2/gmd near 2 at every corner
xm2dp m2   m2   vddt vnw  sg13_lv_pmos w=5.6u  l=0.13u ng=2
xrf2m m1   m2   vss  rppd w=0.57u l=7.0u                    ; 3.2 kOhm, low impedance at m1, damps the loop at ss_cold

* output stage and diode load
xm3n  outm m2   vss  vpw  sg13_lv_nmos w=4.2u  l=0.13u ng=2
xm3p  outm m2   vddt vnw  sg13_lv_pmos w=8.4u  l=0.13u ng=2
xm3dn outm outm vss  vpw  sg13_lv_nmos w=4.1u  l=0.13u ng=2  ; gain near 1, output pole above 5 GHz
xm3dp outm outm vddt vnw  sg13_lv_pmos w=8.2u  l=0.13u ng=2

* feedback resistor
xrfm  inm  fbm  vss  rppd w=0.5u l=10.3u                    ; 5.36 kOhm, loop margin 74 to 77 deg drawn, with CF
xcfm  inm  fbm  cap_cmim w=1.36u l=3.0u                     ; about 6 fF, damps the loop against the inner-node wiring

* ----------------------------------------------------------------------------
* Replica TIA
* ----------------------------------------------------------------------------

xr1n  r1   inr  vss  vpw  sg13_lv_nmos w=10.4u l=0.13u ng=4
xr1p  r1   inr  vddt vnw  sg13_lv_pmos w=20.8u l=0.13u ng=4

xr2n  r2   r1   vss  vpw  sg13_lv_nmos w=6.4u  l=0.13u ng=2
xr2p  r2   r1   vddt vnw  sg13_lv_pmos w=12.8u l=0.13u ng=2
xr2dn r2   r2   vss  vpw  sg13_lv_nmos w=2.8u  l=0.13u ng=2
xr2dp r2   r2   vddt vnw  sg13_lv_pmos w=5.6u  l=0.13u ng=2
xrf2r r1   r2   vss  rppd w=0.57u l=7.0u

xr3n  outr r2   vss  vpw  sg13_lv_nmos w=4.2u  l=0.13u ng=2
xr3p  outr r2   vddt vnw  sg13_lv_pmos w=8.4u  l=0.13u ng=2
xr3dn outr outr vss  vpw  sg13_lv_nmos w=4.1u  l=0.13u ng=2
xr3dp outr outr vddt vnw  sg13_lv_pmos w=8.2u  l=0.13u ng=2

xrfr  inr  fbr  vss  rppd w=0.5u l=10.3u
xcfr  inr  fbr  cap_cmim w=1.36u l=3.0u

* photodiode and bond dummy
xcdum inr  vss  cap_cmim w=4.07u l=4.07u                    ; 25.5 fF at the typical deck

.ends rx_tia_pair
