* dcoc_sweep testbench

* ----------------------------------------------------------------------------
* dcoc_sweep.sp : DC-cancellation block over the common-mode window
* ----------------------------------------------------------------------------

.param zt=3.5k
.csparam zt={zt}

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------

vdd      vdd     0     dc {vdd}  pwl(0 0 1u {vdd})
vcm      cm      0     dc 0.66   pwl(0 0 1u 0.66)
vph      photo   0     dc 20u    pwl(0 0 1u 20u)
vsink    sink    0     dc 0.6    pwl(0 0 1u 0.6)
vcopy    copy    0     dc 0.6    pwl(0 0 1u 0.6)
vinj     inj     0     dc 0      ac 0

* TIA stand-in
* The main sense input moves by zt for every ampere of photocurrent that the
* sink leaves in place. The 1 MOhm and 1 F break the loop above a few uHz, so
* ac sees the open loop while dc and op settle it.
bzt      tia     0     v = v(cm) + zt*(v(photo) + i(vsink))
rbreak   tia     senm  1meg
cbreak   senm    inj   1

* integrator probe, open until gm is measured
vgm      xdut.integ gmshort dc 0
cgm      gmshort 0     1e-18

* Zero-current state
* Both bias lines are held at their rails through the ramp and released at
* 3 us in the last run only.
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12
vhold    hold    0     dc 0      pwl(0 0 1u {vdd})
vrelease release 0     dc 0      pulse(0 0 0 10n 10n 1 2)
sholdp   xdut.pbias hold release 0 holdswitch off
sholdn   xdut.nbias 0    release 0 holdswitch off

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

xdut     senm    cm    sink copy vdd 0 rx_dcoc

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Common-mode sweep, loop closed
* ----------------------------------------------------------------------------

dc vcm 0.6 0.72 0.005
let tail_vds = v(xdut.tail)
let residual = abs(v(senm) - v(cm))
meas dc tail_vds_min min tail_vds
meas dc residual_max max residual
let tail_vds_min_mv = tail_vds_min*1000
let residual_max_mv = residual_max*1000
print tail_vds_min_mv residual_max_mv

* ----------------------------------------------------------------------------
* Operating point at 0.66 V
* ----------------------------------------------------------------------------

op
let idd_ua = -i(vdd)*1e6
let tail_ua = @n.xdut.xtail.nsg13_lv_nmos[ids]*1e6
let sink_ua = -i(vsink)*1e6
let offset_mv = (v(senm) - v(cm))*1000
let integ_v = v(xdut.integ)
let nbias_half = v(xdut.nbias)/2
set nbias_half = "$&nbias_half"
print idd_ua tail_ua sink_ua offset_mv integ_v

* ----------------------------------------------------------------------------
* Open loop with the TIA stand-in
* ----------------------------------------------------------------------------

alter vinj ac = 1
ac dec 20 1m 100meg
let gain = mag(v(xdut.integ))
let sink_gm = mag(i(vsink))/mag(v(xdut.integ))
let loop = -zt*i(vsink)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let sense_db = db(v(xdut.sense_m))
meas ac gain_low find gain at=1m
meas ac sink_gm_low find sink_gm at=1m
meas ac loop_fu when loop_mag=1 fall=1
meas ac loop_phase_fu find loop_phase when loop_mag=1 fall=1
meas ac lp_pole when sense_db=-3 fall=1
let gain_db = 20*log10(gain_low)
let sink_gm_us = sink_gm_low*1e6
let loop_fu_mhz = loop_fu/1e6
let loop_pm_deg = 180 + loop_phase_fu
let lp_pole_mhz = lp_pole/1e6
print gain_db sink_gm_us loop_fu_mhz loop_pm_deg lp_pole_mhz

* amplifier gm with its output held by the probe
alter cgm = 1
ac lin 1 10 10
let gm_us = mag(i(vgm))*1e6
print gm_us

* ----------------------------------------------------------------------------
* Capacitance at the sink, copy and sense ports
* ----------------------------------------------------------------------------

alter vinj ac = 0
alter vsink ac = 1
ac lin 1 100meg 100meg
let sink_cap_ff = imag(-i(vsink))/(2*pi*1e8)*1e15
print sink_cap_ff

alter vsink ac = 0
alter vcopy ac = 1
ac lin 1 100meg 100meg
let copy_cap_ff = imag(-i(vcopy))/(2*pi*1e8)*1e15
print copy_cap_ff

alter vcopy ac = 0
alter vcm ac = 1
ac lin 1 1g 1g
let sense_cap_ff = imag(-i(vcm))/(2*pi*1e9)*1e15
print sense_cap_ff
alter vcm ac = 0
alter cgm = 1e-18

* ----------------------------------------------------------------------------
* Sink range
* ----------------------------------------------------------------------------

* Far more photocurrent than the sink can take drives the integrator to its
* top, so the sink current is then the most that the block can pull.
alter vph dc = 200u
alter vsink dc = 0.55
alter vcm dc = 0.6
op
let sink_max_ua = -i(vsink)*1e6
print sink_max_ua

alter vph dc = -20u
alter vsink dc = 0.65
alter vcm dc = 0.72
op
let sink_min_ua = -i(vsink)*1e6
print sink_min_ua

* ----------------------------------------------------------------------------
* Start-up from a discharged block
* ----------------------------------------------------------------------------

alter vph dc = 20u
alter vsink dc = 0.6
alter vcm dc = 0.66
alter rbreak = 1
alter cbreak = 1e-18
tran 10n 20u 0 10n uic
let nbias = v(xdut.nbias)
meas tran start_s when nbias=$nbias_half rise=1
meas tran idd_end find i(vdd) at=20u
meas tran sink_end find i(vsink) at=20u
let start_us = start_s*1e6
let start_idd_ua = -idd_end*1e6
let start_sink_ua = -sink_end*1e6
print start_us start_idd_ua start_sink_ua

* Forced into the zero-current state and released at 3 us
alter @vrelease[pulse] = [ 1 0 3u 10n 10n 1 2 ]
tran 10n 10u 0 10n uic
let nbias = v(xdut.nbias)
meas tran nbias_held find nbias at=2.9u
meas tran release_s when nbias=$nbias_half rise=1
let held_nbias_mv = nbias_held*1000
let release_us = release_s*1e6 - 3
print held_nbias_mv release_us
.endc

.end
