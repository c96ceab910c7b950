* ----------------------------------------------------------------------------
* model_supply.sp : supply tone on a sine photocurrent, for the model fit
* ----------------------------------------------------------------------------
* The tone of the PRBS decks modulates the gain and delay of the front end,
* which no ac run at one operating point can show, because the well bias and
* the DC loop follow a slow supply change but not the tone. The slicers are
* held, since their kick does not reach the eye.

.param carrier=1.5g
vsup   vsrc   0      dc {vdd} sin({vdd} 15m 150meg)
ipd    0      pd_src sin(20u 10u {carrier})
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd 0 rx_lane

.control
set num_threads=1
save v(xlane.xcore.vp) v(xlane.xcore.vn)
tran 1p 30n 0 5p
let supply_differential = v(xlane.xcore.vp) - v(xlane.xcore.vn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_supply.txt supply_differential
.endc
.end
