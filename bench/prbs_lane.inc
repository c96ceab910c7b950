* ----------------------------------------------------------------------------
* prbs_lane.inc : lane, supply tone and photodiode for the PRBS decks
* ----------------------------------------------------------------------------
* The deck adds the PRBS source and the clocks.

vsup   vsrc   0      dc {vdd} sin({vdd} 15m 150meg)
.include $ROOT/bench/lane_fixture.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd 0 rx_lane
