* ----------------------------------------------------------------------------
* prbs10g.sp : four periods of PRBS7 at 10 Gb/s through the whole lane
* ----------------------------------------------------------------------------
* The source holds 20 uA from t = 0, so the operating point is the settled
* DC loop. The first clock edge sits at the centre of the typical eye and is
* the same at every corner.

.param clock_period=400p clock_delay=353p
.include $ROOT/bench/prbs7_10g.inc
.include $ROOT/bench/prbs_lane.inc
.include $ROOT/bench/clocks_running.inc
.include $ROOT/bench/probe_10g.inc

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(clk0) v(clk1) v(clk2) v(clk3) v(xlane.xcore.vp) v(xlane.xcore.vn) v(vdd) i(vidd) i(vipd) v(clka) v(ap_p) v(ap_n) v(qa)
tran 1p 51n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata prbs.txt v(d0) v(d1) v(d2) v(d3) v(clk0) v(clk1) v(clk2) v(clk3) v(xlane.xcore.vp) v(xlane.xcore.vn) v(vdd) i(vidd) i(vipd) v(clka) v(ap_p) v(ap_n) v(qa)
.endc
.end
