* ----------------------------------------------------------------------------
* tia_loop.sp : loop gain of the main TIA through RF
* ----------------------------------------------------------------------------
* Tian's double injection at the break between the TIA output and the far end
* of RF, with the CTLE, the slicers and the DC loop in place.

.param run=0
vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 fbm outm pd vnw vpw vdd 0 rx_lane_core
xwell  vnw    vpw    vdd    0      ctl    ctl    rx_well_bias

* probe
vinj   outm   fbm    dc 0 ac {1-run}
iinj   0      outm   dc 0 ac {run}

.control
set num_threads=1
save v(outm) i(vinj)
ac dec 50 10meg 100g
let v1 = v(outm)
let i1 = i(vinj)
alterparam run=1
reset
ac dec 50 10meg 100g
let v2 = v(outm)
let i2 = i(vinj)
let loop = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* figures
meas ac dc_gain_db find loop_db at=10meg
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_deg when loop_db=0 fall=1
let crossover_ghz    = crossover / 1e9
let phase_margin_deg = 180 + phase_at
print dc_gain_db crossover_ghz phase_margin_deg
.endc
.end
