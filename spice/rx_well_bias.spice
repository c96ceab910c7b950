* ----------------------------------------------------------------------------
* rx_well_bias.spice : adaptive forward bias of the front-end wells
* ----------------------------------------------------------------------------
* The error amplifier drives ctlo and the well drivers listen on ctli, so that
* the loop can be broken there. rx_lane ties the two.

.subckt rx_well_bias vnw vpw vdd vss ctlo ctli

* ----------------------------------------------------------------------------
* Constant-gm reference
* ----------------------------------------------------------------------------
* xrx sits under both branches' sources, so ref carries the reference current
* times xrx without a mirror copy.

xm1   nb   nb   ref  vss  sg13_lv_nmos w=16u l=4u   ; moderate inversion, headroom at ss_cold
xm2   pb   nb   src2 vss  sg13_lv_nmos w=64u l=4u   ; four times xm1
xm3   pb   pb   vdd  vdd  sg13_lv_pmos w=16u l=8u   ; large for mirror matching
xm4   nb   pb   vdd  vdd  sg13_lv_pmos w=16u l=8u
xrx   ref  vss  vss  rppd w=2u l=96u                ; 12.4 kOhm, ref near 93 mV at tt
xrb   src2 vss  vss  rppd w=2u l=200u               ; 25.9 kOhm, 7.4 uA at tt

* start-up
xsu1  q    vss  vdd  vdd  sg13_lv_pmos w=0.15u l=10u ; weak pull-up
xsu2  q    nb   vss  vss  sg13_lv_nmos w=1u   l=1u
xsu3  pb   q    vss  vss  sg13_lv_nmos w=0.5u l=1u

* ----------------------------------------------------------------------------
* Replica inverter
* ----------------------------------------------------------------------------
* Separate instances draw their own mismatch. 6 um of NMOS gives about 20 mV
* of well-bias sigma.

xrn1  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrn2  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrn3  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrn4  m    m    sense vpw sg13_lv_nmos w=1.5u l=0.13u
xrp1  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrp2  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrp3  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrp4  m    m    vdd  vnw  sg13_lv_pmos w=3u   l=0.13u
xrt   sense vss vss  rppd w=26u l=96u               ; 0.96 kOhm, replica at 13 times the reference

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

xmt   tail pb   vdd  vdd  sg13_lv_pmos w=16u l=8u
xma   err1 reff tail tail sg13_lv_pmos w=40u l=4u   ; large pair, offset near 0.3 mV
xmb   dio  sense tail tail sg13_lv_pmos w=40u l=4u
xmc   dio  dio  vss  vss  sg13_lv_nmos w=8u  l=8u
xmd   err1 dio  vss  vss  sg13_lv_nmos w=8u  l=8u
xme   ctlo err1 vss  vss  sg13_lv_nmos w=4u  l=8u
xmf   ctlo pb   vdd  vdd  sg13_lv_pmos w=4u  l=8u   ; 1.9 uA
xcc   ctlo cz   cap_cmim w=50u l=50u                ; crossover near 0.4 MHz, below the well poles
xrz   cz   err1 vss  rppd w=1u l=115u               ; 30 kOhm, right-half-plane zero

* ----------------------------------------------------------------------------
* Hold until supply and reference are good
* ----------------------------------------------------------------------------

* supply detector
xrs1  vdd  tap  vss  rhigh w=0.5u l=200u
xrs2  tap  vss  vss  rhigh w=0.5u l=135u            ; tap at 0.40 of vdd, good above 0.9 to 1.05 V
xcs   tap  vss  cap_cmim w=25u l=25u                ; 0.26 us, release after the supply ramp
xmw   low  tap  wsrc vss  sg13_lv_nmos w=4u  l=4u   ; quarter of xm1, trips when tap passes nb
xrw   wsrc vss  vss  rppd w=1u l=192u               ; four times xrx
xmwp  low  pb   vdd  vdd  sg13_lv_pmos w=4u  l=8u   ; quarter of the reference current

* hold
xhq1  ctli q    vss  vss  sg13_lv_nmos w=1u  l=0.5u
xhw1  ctli low  vss  vss  sg13_lv_nmos w=1u  l=0.5u
xhq2  reff q    sense vss sg13_lv_nmos w=1u  l=0.5u
xhw2  reff low  sense vss sg13_lv_nmos w=1u  l=0.5u

* soft start
* The hold ties reff to the replica's own sense level, so the amplifier rests
* in its linear range. On release reff settles to ref and the bias follows it
* from zero, without the overshoot of a saturated amplifier.
xrf   ref  reff vss  rhigh w=0.5u l=41u             ; 133 kOhm, 0.3 us with xcf and the pair
xcf   reff vss  cap_cmim w=25u l=25u

* ----------------------------------------------------------------------------
* Well drivers and clamp dividers
* ----------------------------------------------------------------------------
* The drivers can only short their dividers, so no state of the loop biases a
* well by more than 0.315 of vdd: 0.397 V at 1.26 V.

xdn1  nbot ctli vss  vss  sg13_lv_nmos w=4u  l=2u   ; three units against xdn4
xdn2  nbot ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xdn3  nbot ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xra   vdd  vnw  vss  rppd w=1u l=61u                ; 15.7 kOhm
xrbn  vnw  nbot vss  rppd w=1u l=133u               ; 34.2 kOhm

xdn4  pgr  ctli vss  vss  sg13_lv_nmos w=4u  l=2u
xrg   pg   pgr  vss  rppd w=1u l=40u                ; 10.3 kOhm, limits the mirror current at the clamp
xpg   pg   pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xdp1  ptop pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u   ; three units, vfp tracks vfn
xdp2  ptop pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xdp3  ptop pg   vdd  vdd  sg13_lv_pmos w=8u  l=2u
xrdp  ptop vpw  vss  rppd w=1u l=133u
xrc   vpw  vss  vss  rppd w=1u l=61u

* ----------------------------------------------------------------------------
* Decoupling and replica p-well
* ----------------------------------------------------------------------------

xcnw  vnw  vdd  cap_cmim w=44u l=44u                ; 3 pF, ripple from 150 MHz follows vdd
xcpw  vpw  vss  cap_cmim w=44u l=44u                ; 3 pF against the p-well's 0.4 pF to vdd
xiso  vpw  vdd  vss  isolbox  w=8u l=8u             ; not drawn, as in rx_lane

.ends rx_well_bias
