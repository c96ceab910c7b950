* ----------------------------------------------------------------------------
* psrr.sp : supply to differential slicer input, 1 MHz to 2 GHz
* ----------------------------------------------------------------------------
* The photodiode and bond stay a fixed 25.5 fF at every corner. A second run
* adds 2.55 fF at the replica input, the dummy at 1.1 times its value, which
* isolates the mismatch of source and dummy.

vsup   vsrc   0      dc {vdd} ac 1
ipd    0      pd_src dc 20u
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc
xlane  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd 0 rx_lane
cdummy xlane.xcore.inr 0 1e-21

.control
set num_threads=1
save v(xlane.xcore.vp) v(xlane.xcore.vn) v(vdd)
ac dec 50 1meg 2g
let gain = db((v(xlane.xcore.vp) - v(xlane.xcore.vn)) / v(vdd))
meas ac gain_max_db max gain

* at the 150 MHz tone of the PRBS decks, for the model
let gain_linear = mag((v(xlane.xcore.vp) - v(xlane.xcore.vn)) / v(vdd))
meas ac supply_gain find gain_linear at=150meg

alter cdummy = 2.55f
ac dec 50 1meg 2g
let gain = db((v(xlane.xcore.vp) - v(xlane.xcore.vn)) / v(vdd))
meas ac dummy_gain_db max gain
let gain_max_db = ac1.gain_max_db
let supply_gain = ac1.supply_gain
print gain_max_db dummy_gain_db supply_gain
.endc
.end
