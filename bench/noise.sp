* ----------------------------------------------------------------------------
* noise.sp : input-referred noise, 1 MHz to 8 GHz
* ----------------------------------------------------------------------------
* Small-signal .noise at the operating point. The slicers are held in
* precharge, so their devices only load vp and vn.

vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u ac 1
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd 0 rx_lane

.control
set num_threads=1
ac lin 1 100meg 100meg
let zt = mag(v(xlane.xcore.vp) - v(xlane.xcore.vn))

noise v(xlane.xcore.vp, xlane.xcore.vn) ipd dec 50 1meg 8g
setplot noise2
let vn_rms    = onoise_total
let in_rms_ua = vn_rms / ac1.zt * 1e6
let vn_rms_mv = vn_rms * 1e3
print in_rms_ua vn_rms_mv
.endc
.end
