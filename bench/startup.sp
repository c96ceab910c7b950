* ----------------------------------------------------------------------------
* startup.sp : settling from a 1 us supply ramp, every node discharged
* ----------------------------------------------------------------------------
* The operating point gives the settled state that start-up must reach. The
* transient starts from 0 V on every node with uic, and the clocks are held,
* so that only the self-biased blocks and the DC loop move. Settling is
* measured against the operating point, not against the record's own end, so
* a lane that rests in a dead state never reports a settling time.

vsup   vsrc   0      dc {vdd} pwl(0 0 1u {vdd})
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm sink vdd 0 rx_lane_core
vsink  sink   pd     0

.control
set num_threads=1
save v(xlane.vp) v(xlane.vn) i(vsink)
op
let settled = v(xlane.vp) - v(xlane.vn)
let sink_op = -i(vsink)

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
print settle_us final_error_mv sink_ua
.endc
.end
