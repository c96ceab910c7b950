* ----------------------------------------------------------------------------
* dc_loop.sp : DC-cancellation loop gain and low-frequency corner
* ----------------------------------------------------------------------------
* Tian's double injection at the break between the sink and the TIA input.
* A third run with both probes off gives the closed-loop transimpedance.

.param run=0 sense=0
vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u ac {sense}
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm sink vnw vpw vdd 0 rx_lane_core
xwell  vnw    vpw    vdd    0      ctl    ctl    rx_well_bias

* probe
vinj   sink   pd     dc 0 ac {1-run-sense}
iinj   0      sink   dc 0 ac {run}

.control
set num_threads=1
save v(sink) i(vinj) v(xlane.vp) v(xlane.vn)
ac dec 50 1k 1g
let v1 = v(sink)
let i1 = i(vinj)
alterparam run=1
reset
ac dec 50 1k 1g
let v2 = v(sink)
let i2 = i(vinj)
let loop = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_deg when loop_db=0 fall=1
let crossover_mhz    = crossover / 1e6
let phase_margin_deg = 180 + phase_at

* closed loop
alterparam run=0
alterparam sense=1
reset
ac dec 50 1k 1g
let zt = db(v(xlane.vp) - v(xlane.vn))
meas ac zt100 find zt at=100meg
let zt3 = zt100 - 3
meas ac corner when zt=zt3 rise=1
let cutoff_mhz       = corner / 1e6
let dc_gain_db       = ac2.dc_gain_db
let crossover_mhz    = ac2.crossover_mhz
let phase_margin_deg = ac2.phase_margin_deg
print dc_gain_db crossover_mhz phase_margin_deg cutoff_mhz
.endc
.end
