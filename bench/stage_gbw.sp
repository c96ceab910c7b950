* ----------------------------------------------------------------------------
* stage_gbw.sp : gain-bandwidth of the TIA output stage, loaded
* ----------------------------------------------------------------------------
* The TIA's output inverter and diode load, as sized in rx_tia_pair, drive
* the CTLE pair. 10 MOhm from output to input holds both at the trip point.

vsup   vdd    0      dc {vdd}
xn     out    in     0      0      sg13_lv_nmos w=4.2u l=0.13u ng=2
xp     out    in     vdd    vdd    sg13_lv_pmos w=8.4u l=0.13u ng=2
xdn    out    out    0      0      sg13_lv_nmos w=4.1u l=0.13u ng=2
xdp    out    out    vdd    vdd    sg13_lv_pmos w=8.2u l=0.13u ng=2
xload  out    out    co     cr     vdd    0      vdd    0      rx_ctle_pair
rbias  out    in     10meg
vdrive drv    0      dc 0 ac 1
cdrive drv    in     1

.control
set num_threads=1
ac dec 100 1meg 100g
let gain = db(v(out) / v(in))
meas ac gain_db find gain at=10meg
let down3 = gain_db - 3
meas ac f3db when gain=down3 fall=1
let pole_ghz  = f3db / 1e9
let gbw_ghz   = pole_ghz * 10^(gain_db / 20)
print gain_db pole_ghz gbw_ghz
.endc
.end
