* ----------------------------------------------------------------------------
* model_ac.sp : front-end and supply responses for the model fit
* ----------------------------------------------------------------------------
* The supply run is read at the 150 MHz tone of the PRBS decks.

vsup   vsrc   0      dc {vdd} ac 0
ipd    0      pd_src dc 20u ac 1
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd 0 rx_lane

.control
set num_threads=1
save v(xlane.xcore.vp) v(xlane.xcore.vn) v(vsrc)
set wr_singlescale
set wr_vecnames
option numdgt=7

* photodiode to slicer input
ac dec 40 10k 40g
let zt = v(xlane.xcore.vp) - v(xlane.xcore.vn)
let zt_re = real(zt)
let zt_im = imag(zt)
wrdata model_ac.txt zt_re zt_im

* supply to slicer input at the tone
alter ipd ac = 0
alter vsup ac = 1
ac lin 1 150meg 150meg
let supply_gain = mag((v(xlane.xcore.vp) - v(xlane.xcore.vn)) / v(vsrc))
print supply_gain
.endc
.end
