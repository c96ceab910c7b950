* ----------------------------------------------------------------------------
* well_bias.sp : forward well bias and currents at the lane's operating point
* ----------------------------------------------------------------------------
* An ammeter in the well-bias block's supply reads its current apart from the
* lane's. The DC loop is closed and the clocks are held.

vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm pd vnw vpw vdd 0 rx_lane_core
xwell  vnw    vpw    vwell  0      ctl    ctl    rx_well_bias
viwell vdd    vwell  0

.control
set num_threads=1
op
let vfn_v        = v(vdd) - v(vnw)
let vfp_v        = v(vpw)
let vfb_max_v    = (vfn_v + vfp_v) / 2 + abs(vfn_v - vfp_v) / 2
let vfb_min_v    = (vfn_v + vfp_v) / 2 - abs(vfn_v - vfp_v) / 2
let well_bias_ua = i(viwell) * 1e6
let lane_ma      = i(vidd) * 1e3
print vfn_v vfp_v vfb_max_v vfb_min_v well_bias_ua lane_ma
.endc
.end
