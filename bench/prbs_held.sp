* ----------------------------------------------------------------------------
* prbs_held.sp : the 8 Gb/s PRBS run with the clocks held low
* ----------------------------------------------------------------------------
* The slicers stay in precharge, so the record shows vp and vn without
* kickback. measure/kickback.py compares it with the clocked run.

.include $ROOT/bench/prbs7_8g.inc
.include $ROOT/bench/prbs_lane.inc
.include $ROOT/bench/clocks_held.inc

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(clk0) v(clk1) v(clk2) v(clk3) v(xlane.xcore.vp) v(xlane.xcore.vn) v(vdd) i(vidd) i(vipd)
tran 1p 63.6n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata prbs.txt v(d0) v(d1) v(d2) v(d3) v(clk0) v(clk1) v(clk2) v(clk3) v(xlane.xcore.vp) v(xlane.xcore.vn) v(vdd) i(vidd) i(vipd)

* swing at the slicers without kickback
let differential = v(xlane.xcore.vp) - v(xlane.xcore.vn)
meas tran highest max differential from=2n
meas tran lowest min differential from=2n
let swing_mv = (highest - lowest) * 1e3
print swing_mv
.endc
.end
