* ----------------------------------------------------------------------------
* rx_dcoc.spice : DC-cancellation loop, sense filter to sink
* ----------------------------------------------------------------------------

.subckt rx_dcoc senm senr sink copy vdd vss

* ----------------------------------------------------------------------------
* Sense low-pass
* ----------------------------------------------------------------------------

xlp_rm   senm     sense_m  vss               rhigh        w=0.5u  l=22u         $ 65 kOhm, pole near 2 MHz with cap and pair gate, narrow for low CTLE load
xlp_rr   senr     sense_r  vss               rhigh        w=0.5u  l=22u         $ as main side
xlp_cm   sense_m  vss                        cap_cmim     w=25.8u l=25.8u       $ 1 pF
xlp_cr   sense_r  vss                        cap_cmim     w=25.8u l=25.8u       $ as main side

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* input pair and tail
xin_m    mirror_m sense_m  tail     vss      sg13_lv_nmos w=16u   l=2u    ng=2  $ long for low threshold and tail headroom, 32 um2 for offset
xin_r    mirror_r sense_r  tail     vss      sg13_lv_nmos w=16u   l=2u    ng=2  $ as main side
xtail    tail     nbias    vss      vss      sg13_lv_nmos w=8u    l=2u    ng=1  $ 1:1 with xbias_na, near 0.75 uA

* PMOS mirrors
xld_m    mirror_m mirror_m vdd      vdd      sg13_lv_pmos w=4u    l=4u    ng=1  $ low gm/Id for offset, mirror pole above 5 MHz
xld_r    mirror_r mirror_r vdd      vdd      sg13_lv_pmos w=4u    l=4u    ng=1  $ as main side
xout_p   integ    mirror_m vdd      vdd      sg13_lv_pmos w=4u    l=4u    ng=1  $ 1:1 with xld_m
xfold_p  fold     mirror_r vdd      vdd      sg13_lv_pmos w=4u    l=4u    ng=1  $ 1:1 with xld_r

* NMOS cascode mirror
xfold_c  fold     fold     fold_low vss      sg13_lv_nmos w=32u   l=2u    ng=4  $ weak inversion, low Vgs keeps xfold_n saturated
xfold_n  fold_low fold     vss      vss      sg13_lv_nmos w=2u    l=8u    ng=1  $ low gm/Id for offset
xout_c   integ    fold     out_low  vss      sg13_lv_nmos w=32u   l=2u    ng=4  $ as xfold_c, the NMOS alone gives only 40 dB
xout_n   out_low  fold     vss      vss      sg13_lv_nmos w=2u    l=8u    ng=1  $ 1:1 with xfold_n

* integrator
xcint    integ    vss                        cap_cmim     w=36.5u l=36.5u       $ 2 pF, loop crossover near 0.3 MHz

* ----------------------------------------------------------------------------
* Sink and its copy
* ----------------------------------------------------------------------------

xsink    sink     integ    sink_src vss      sg13_lv_nmos w=4u    l=0.5u  ng=2  $ shared drain for 3 fF, 40 uA at 0.77 V gate at ss_cold
xrsink   sink_src vss      vss               rppd         w=0.5u  l=9.6u        $ 5 kOhm, effective gm near 100 uS at 20 uA
xcopy    copy     vss      copy_src vss      sg13_lv_nmos w=4u    l=0.5u  ng=2  $ as xsink, held off
xrcopy   copy_src vss      vss               rppd         w=0.5u  l=9.6u        $ as xrsink

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------

xbias_pa nbias    pbias    vdd      vdd      sg13_lv_pmos w=4u    l=4u    ng=1  $ equal branch currents
xbias_pb pbias    pbias    vdd      vdd      sg13_lv_pmos w=4u    l=4u    ng=1  $ equal branch currents
xbias_na nbias    nbias    vss      vss      sg13_lv_nmos w=8u    l=2u    ng=1  $ weak inversion, gm tracks 1/R
xbias_nb pbias    nbias    degen    vss      sg13_lv_nmos w=32u   l=2u    ng=4  $ four times xbias_na
xbias_r  degen    vss      vss               rppd         w=0.5u  l=180u        $ 93 kOhm sets 0.6 uA

* start-up
xstart_p kick     vss      vdd      vdd      sg13_lv_pmos w=0.15u l=40u   ng=1  $ weak pull-up, about 0.1 uA
xstart_s kick     nbias    vss      vss      sg13_lv_nmos w=8u    l=2u    ng=1  $ copy of xbias_na, overrides the pull-up once running
xstart_k pbias    kick     vss      vss      sg13_lv_nmos w=1u    l=1u    ng=1  $ pulls the PMOS diode out of the zero-current state

.ends rx_dcoc
