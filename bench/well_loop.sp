* ----------------------------------------------------------------------------
* well_loop.sp : gain and phase margin of the well-bias loop
* ----------------------------------------------------------------------------
* Tian's double injection at the break between the error amplifier and the
* well drivers, with the lane's wells and front end as load. Where the loop
* rests at its clamp or at zero bias its gain stays below 0 dB, so the deck
* then prints the railed control voltage instead of a margin.

.param run=0
vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm pd vnw vpw vdd 0 rx_lane_core
xwell  vnw    vpw    vdd    0      ctlo   ctli   rx_well_bias

* probe
vinj   ctlo   ctli   dc 0 ac {1-run}
iinj   0      ctlo   dc 0 ac {run}

.control
set num_threads=1
save v(ctlo) i(vinj) v(vdd) v(vnw) v(vpw)
op
let vfn_v = v(vdd) - v(vnw)
let vfp_v = v(vpw)
let ctl_v = v(ctlo)

ac dec 50 1k 1g
let v1 = v(ctlo)
let i1 = i(vinj)
alterparam run=1
reset
ac dec 50 1k 1g
let v2 = v(ctlo)
let i2 = i(vinj)
let loop = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac peak_gain_db max loop_db

let vfn_v = op1.vfn_v
let vfp_v = op1.vfp_v
let ctl_v = op1.ctl_v

* regulating: crossover and margin
if peak_gain_db > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at find loop_deg when loop_db=0 fall=1
  let crossover_mhz    = crossover / 1e6
  let phase_margin_deg = 180 + phase_at
  print crossover_mhz phase_margin_deg
end

* railed: control at a supply rail, so the bias sits at its clamp or at zero
let railed = 0
if peak_gain_db <= 0
  if ctl_v > op1.v(vdd) - 0.1 | ctl_v < 0.1
    let railed = 1
  end
end
print railed ctl_v vfn_v vfp_v
.endc
.end
