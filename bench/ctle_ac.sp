* ----------------------------------------------------------------------------
* ctle_ac.sp : CTLE pair alone, driven by the TIA, loaded by slicers
* ----------------------------------------------------------------------------
* A second CTLE pair, driven by a source at the TIA's operating point, gives
* the output common mode over a 50 mV step of its input.

vsup   vsrc   0      dc {vdd}
ipd    0      pd_src dc 20u ac 1
.include $ROOT/bench/lane_fixture.inc
.include $ROOT/bench/clocks_held.inc

* TIA driving the CTLE under test
xtia   pd     inr    outm   outr   outm   outr   vnw vpw vdd 0 rx_tia_pair
xctle  outm   outr   vp     vn     vnw    vpw    vdd    0      rx_ctle_pair
xs0    vp vn clk0 d0 db0 vdd 0 rx_slicer
xs1    vp vn clk1 d1 db1 vdd 0 rx_slicer
xs2    vp vn clk2 d2 db2 vdd 0 rx_slicer
xs3    vp vn clk3 d3 db3 vdd 0 rx_slicer
isink  pd     0      dc 20u

* CTLE pair for the common-mode sweep
vin    cin    0      dc 0.6
xsweep cin    cin    cm     cmr    vnw    vpw    vdd    0      rx_ctle_pair
xwell  vnw    vpw    vdd    0      ctl    ctl    rx_well_bias

.control
set num_threads=1
op
let vin_op = v(outm)
ac dec 100 10meg 30g
let h = v(vp) / v(outm)
let hdb = db(h)
meas ac gain_db find hdb at=100meg
meas ac peak_db max hdb
meas ac back_at when hdb=gain_db fall=last
let boost_db = peak_db - gain_db
let back_ghz = back_at / 1e9

alter vin dc = op1.vin_op - 25m
op
let cm_low = v(cm)
alter vin dc = op1.vin_op + 25m
op
let cm_high = v(cm)
let cm_low_v  = op2.cm_low
let cm_high_v = cm_high
let gain_db   = ac1.gain_db
let boost_db  = ac1.boost_db
let back_ghz  = ac1.back_ghz
print gain_db boost_db back_ghz cm_low_v cm_high_v
.endc
.end
