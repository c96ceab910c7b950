* ----------------------------------------------------------------------------
* startup.sp : settling from a 1 us supply ramp, every node discharged
* ----------------------------------------------------------------------------
* The operating point gives the settled state that start-up must reach. The
* transient starts from 0 V on every node with uic, and the clocks are held,
* so that only the self-biased blocks and the loops move. Settling is
* measured against the operating point, not against the record's own end, so
* a lane that rests in a dead state never reports a settling time. Ammeters
* between the well-bias block and the wells read the current that the wells
* draw through their junctions and capacitance, summed over both wells. The
* first 20 ns are left out of its peak, because the first steps from the
* discharged uic state ring by a few uA while the supply is below 25 mV.
* Gear integration is used because the trapezoidal rule rings from step to
* step in those capacitor currents once the lane has settled.

.option method=gear

vsup   vsrc   0      dc {vdd} pwl(0 0 1u {vdd})
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm sink vnw vpw vdd 0 rx_lane_core
xwell  wnw    wpw    vdd    0      ctl    ctl    rx_well_bias
vsink  sink   pd     0
vinw   vnw    wnw    0
vipw   wpw    vpw    0

.control
set num_threads=1
save v(xlane.vp) v(xlane.vn) i(vsink) v(vdd) v(vnw) v(vpw) i(vinw) i(vipw)
op
let settled = v(xlane.vp) - v(xlane.vn)
let sink_op = -i(vsink)
let vfn_op  = v(vdd) - v(vnw)
let vfp_op  = v(vpw)

tran 5n 40u 0 20n uic
let vdiff = v(xlane.vp) - v(xlane.vn)
let error = abs(vdiff - op1.settled)
let sink  = -i(vsink)
meas tran final_error find error at=40u
meas tran sink_end find sink at=40u
meas tran last_out when error=6m cross=last
let final_error_mv = final_error * 1e3
let sink_ua        = sink_end * 1e6
let settle_us      = last_out * 1e6

* a lane still outside the band at the end never settled
if final_error_mv > 6
  let settle_us = 1e3
end

* well bias: peak, junction current, settling within 10 mV
let vfn = v(vdd) - v(vnw)
let vfp = v(vpw)
let vfb = (vfn + vfp) / 2 + abs(vfn - vfp) / 2
let well_current = abs(i(vinw)) + abs(i(vipw))
meas tran vfb_peak max vfb
meas tran well_peak max well_current from=20n
let fn_error   = abs(vfn - op1.vfn_op)
let fp_error   = abs(vfp - op1.vfp_op)
let well_error = (fn_error + fp_error) / 2 + abs(fn_error - fp_error) / 2
meas tran well_error_end find well_error at=40u
meas tran well_last_out when well_error=10m cross=last
let vfb_peak_v     = vfb_peak
let well_peak_ua   = well_peak * 1e6
let well_settle_us = well_last_out * 1e6
if well_error_end > 10m
  let well_settle_us = 1e3
end
let well_lead_us = settle_us - well_settle_us
print settle_us final_error_mv sink_ua vfb_peak_v well_peak_ua well_settle_us well_lead_us
.endc
.end
