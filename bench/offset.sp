* ----------------------------------------------------------------------------
* offset.sp : differential offset at the slicers, DC loop settled
* ----------------------------------------------------------------------------
* The operating point is the settled loop. A 0 V ammeter between the sink
* and the TIA input reads the current that the loop takes out.

vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm sink vnw vpw vdd 0 rx_lane_core
xwell  vnw    vpw    vdd    0      ctl    ctl    rx_well_bias
vsink  sink   pd     0

* Some mismatch samples at ss_cold give no operating point at the default
* tolerance, with the isolated p-well pulled far below ground.
.options reltol=1e-4

.control
set num_threads=1
op
let offset_mv = abs(v(xlane.vp) - v(xlane.vn)) * 1e3
let sink_ua   = -i(vsink) * 1e6
let vcm_v     = (v(xlane.vp) + v(xlane.vn)) / 2
print offset_mv sink_ua vcm_v
.endc
.end
