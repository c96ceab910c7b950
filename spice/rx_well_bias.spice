* ----------------------------------------------------------------------------
* rx_well_bias.spice : adaptive forward bias of the front-end wells
* ----------------------------------------------------------------------------

.subckt rx_well_bias vnw vpw vdd vss ctlo ctli

* ----------------------------------------------------------------------------
* Constant-gm reference
* ----------------------------------------------------------------------------

xm1   nb   nb   ref  vss  sg13_lv_nmos w=16u l=4u
xm2   pb   nb   src2 vss  sg13_lv_nmos w=64u l=4u
xm3   pb   pb   vdd  vdd  sg13_lv_pmos w=16u l=8u
xm4   nb   pb   vdd  vdd  sg13_lv_pmos w=16u l=8u
xrx   ref  vss  vss  rppd w=2u l=96u
xrb   src2 vss  vss  rppd w=2u l=200u

* start-up
xsu1  q    vss  vdd  vdd  sg13_lv_pmos w=0.15u l=10u
xsu2  q    nb   vss  vss  sg13_lv_nmos w=1u   l=1u
xsu3  pb   q    vss  vss  sg13_lv_nmos w=0.5u l=1u

* ----------------------------------------------------------------------------
* Replica inverter
* ----------------------------------------------------------------------------

xrn1  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrn2  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrn3  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrn4  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrp1  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrp2  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrp3  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrp4  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrt   sense vss vss  rppd w=26u l=96u

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

xmt   tail pb   vdd  vdd  sg13_lv_pmos w=16u l=8u
xma   err1 reff tail tail sg13_lv_pmos w=40u l=4u
xmb   dio  sense tail tail sg13_lv_pmos w=40u l=4u
xmc   dio  dio  vss  vss  sg13_lv_nmos w=8u  l=8u
xmd   err1 dio  vss  vss  sg13_lv_nmos w=8u  l=8u
xme   ctlo err1 vss  vss  sg13_lv_nmos w=4u  l=8u
xmf   ctlo pb   vdd  vdd  sg13_lv_pmos w=4u  l=8u
xcc   ctlo cz   cap_cmim w=50u l=50u
xrz   cz   err1 vss  rppd w=1u l=115u

* ----------------------------------------------------------------------------
* Hold until supply and reference are good
* ----------------------------------------------------------------------------

* supply detector
xrs1  vdd  tap  vss  rhigh w=0.5u l=200u
xrs2  tap  vss  vss  rhigh w=0.5u l=135u
xcs   tap  vss  cap_cmim w=25u l=25u
xmw   low  tap  wsrc vss  sg13_lv_nmos w=4u  l=4u
xrw   wsrc vss  vss  rppd w=1u l=192u
xmwp  low  pb   vdd  vdd  sg13_lv_pmos w=4u  l=8u

* hold
xhq1  ctli q    vss  vss  sg13_lv_nmos w=1u  l=0.5u
xhw1  ctli low  vss  vss  sg13_lv_nmos w=1u  l=0.5u
xhq2  reff q    sense vss sg13_lv_nmos w=1u  l=0.5u
xhw2  reff low  sense vss sg13_lv_nmos w=1u  l=0.5u

* soft start of the loop target
xrf   ref  reff vss  rhigh w=0.5u l=41u
xcf   reff vss  cap_cmim w=25u l=25u
* ----------------------------------------------------------------------------
* Well drivers and clamp dividers
* ----------------------------------------------------------------------------

xdn1  nbot ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xdn2  nbot ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xdn3  nbot ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xra   vdd  vnw  vss  rppd w=1u l=61u
xrbn  vnw  nbot vss  rppd w=1u l=133u

xdn4  pgr  ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xrg   pg   pgr  vss  rppd w=1u l=40u
xpg   pg   pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xdp1  ptop pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xdp2  ptop pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xdp3  ptop pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xrdp  ptop vpw  vss  rppd w=1u l=133u
xrc   vpw  vss  vss  rppd w=1u l=61u

* ----------------------------------------------------------------------------
* Decoupling and well devices
* ----------------------------------------------------------------------------

xcnw  vnw  vdd  cap_cmim w=44u l=44u
xcpw  vpw  vss  cap_cmim w=44u l=44u
xiso  vpw  vdd  vss  isolbox  w=8u l=8u

.ends rx_well_bias
