* ----------------------------------------------------------------------------
* rx_ctle_pair.spice : main and replica degenerated-inverter CTLEs
* ----------------------------------------------------------------------------

.subckt rx_ctle_pair inm inr outm outr vdd vss

* ----------------------------------------------------------------------------
* Main CTLE
* ----------------------------------------------------------------------------

* degenerated inverter
xmn   outm inm  msn  vss  sg13_lv_nmos w=3.6u l=0.13u ng=4
xmp   outm inm  msp  vdd  sg13_lv_pmos w=7.2u l=0.13u ng=4
xrmn  msn  vss  vss  rppd w=1u l=5u                         ; 1.35 kOhm, gm*Rs near 1.5 sets the boost
xrmp  vdd  msp  vss  rppd w=1u l=5u
xcmn  msn  vss  cap_cmim w=6.5u l=6.5u                      ; 65 fF, zero near 1.8 GHz
xcmp  vdd  msp  cap_cmim w=6.5u l=6.5u

* diode-connected inverter load
xmln  outm outm vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=2  ; gain Gm/gL near 0 dB at 100 MHz
xmlp  outm outm vdd  vdd  sg13_lv_pmos w=4.8u l=0.13u ng=4  ; strong PMOS lifts the trip point to 0.60 V at ss_cold

* ----------------------------------------------------------------------------
* Replica CTLE
* ----------------------------------------------------------------------------

xrn   outr inr  rsn  vss  sg13_lv_nmos w=3.6u l=0.13u ng=4
xrp   outr inr  rsp  vdd  sg13_lv_pmos w=7.2u l=0.13u ng=4
xrrn  rsn  vss  vss  rppd w=1u l=5u
xrrp  vdd  rsp  vss  rppd w=1u l=5u
xcrn  rsn  vss  cap_cmim w=6.5u l=6.5u
xcrp  vdd  rsp  cap_cmim w=6.5u l=6.5u

xrln  outr outr vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=2
xrlp  outr outr vdd  vdd  sg13_lv_pmos w=4.8u l=0.13u ng=4

.ends rx_ctle_pair
