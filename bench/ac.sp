* ----------------------------------------------------------------------------
* ac.sp : transimpedance, bandwidth and peaking, photodiode to slicers
* ----------------------------------------------------------------------------

vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u ac 1
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd 0 rx_lane

.control
set num_threads=1
save v(xlane.xcore.vp) v(xlane.xcore.vn)
ac dec 100 10k 40g
let zt = db(v(xlane.xcore.vp) - v(xlane.xcore.vn))

* figures
meas ac zt100 find zt at=100meg
meas ac ztmax max zt from=100meg to=30g
let zt3 = zt100 - 3
meas ac f3db when zt=zt3 fall=last from=100meg
let zt_dbohm   = zt100
let bw_ghz     = f3db / 1e9
let peaking_db = ztmax - zt100

* a response that never rises above its 100 MHz value has no peaking
if peaking_db < 0
  let peaking_db = 0
end
print zt_dbohm bw_ghz peaking_db

* response for the datasheet plot and the model fit
let zt_re = real(v(xlane.xcore.vp) - v(xlane.xcore.vn))
let zt_im = imag(v(xlane.xcore.vp) - v(xlane.xcore.vn))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ac.txt zt zt_re zt_im
.endc
.end
