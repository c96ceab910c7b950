* ----------------------------------------------------------------------------
* rx_tia_pair.spice : main and replica three-inverter TIAs
* ----------------------------------------------------------------------------
* RF ends on fbm and fbr so that the loop can be broken at the port. The
* replica input carries the 25.5 fF dummy that stands for photodiode and bond.

.subckt rx_tia_pair inm inr fbm fbr outm outr vdd vss

* ----------------------------------------------------------------------------
* Main TIA
* ----------------------------------------------------------------------------

* input inverter
xm1n  m1   inm  vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=8  ; gate near the 25.5 fF source, 1 um fingers
xm1p  m1   inm  vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=8  ; 2x NMOS puts the trip point near 0.6 V

* middle stage with RF2
xm2n  m2   m1   vss  vss  sg13_lv_nmos w=5u   l=0.13u ng=4  ; low input impedance at m1 through RF2
xm2p  m2   m1   vdd  vdd  sg13_lv_pmos w=10u  l=0.13u ng=4
xrf2m m1   m2   vss  rppd w=0.5u l=3.1u                     ; 1.63 kOhm, gm2*RF2 near 2 keeps m1 and m2 poles high

* output stage and diode load
xm3n  outm m2   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=4
xm3p  outm m2   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xmdn  outm outm vss  vss  sg13_lv_nmos w=3.2u l=0.13u ng=4  ; gain gm3/gmd near 1.3, output pole above 5 GHz
xmdp  outm outm vdd  vdd  sg13_lv_pmos w=6.4u l=0.13u ng=4

* feedback resistor
xrfm  inm  fbm  vss  rppd w=0.5u l=10u                      ; 5.2 kOhm, loop phase margin near 60 deg at tt

* ----------------------------------------------------------------------------
* Replica TIA
* ----------------------------------------------------------------------------

xr1n  r1   inr  vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=8
xr1p  r1   inr  vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=8

xr2n  r2   r1   vss  vss  sg13_lv_nmos w=5u   l=0.13u ng=4
xr2p  r2   r1   vdd  vdd  sg13_lv_pmos w=10u  l=0.13u ng=4
xrf2r r1   r2   vss  rppd w=0.5u l=3.1u

xr3n  outr r2   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=4
xr3p  outr r2   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xrdn  outr outr vss  vss  sg13_lv_nmos w=3.2u l=0.13u ng=4
xrdp  outr outr vdd  vdd  sg13_lv_pmos w=6.4u l=0.13u ng=4

xrfr  inr  fbr  vss  rppd w=0.5u l=10u

* photodiode and bond dummy
xcdum inr  vss  cap_cmim w=4.07u l=4.07u                    ; 25.5 fF at the typical deck

.ends rx_tia_pair
