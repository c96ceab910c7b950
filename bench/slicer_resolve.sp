* slicer_resolve testbench

* ----------------------------------------------------------------------------
* slicer_resolve.sp : slicer speed, precharge timing and kickback
* ----------------------------------------------------------------------------
* Four slicers share vp and vn as in the lane. Slicer 0 sees +-5 mV, its
* sign flipped every cycle, at a 0.60 V and then a 0.72 V common mode. A
* second run holds clk0 and drives +20 mV and then -20 mV, and the two
* records are compared around slicer 0's sampling edges for the kick that
* the other three leave there.

.param vcm1=0.60 vcm2=0.72 vcm3=0.66
.param vres=5m vkick=20m

* ----------------------------------------------------------------------------
* Supply, clocks and input
* ----------------------------------------------------------------------------

vdd      vdd     0     dc {vdd}

* four phases, 125 ps apart, each through 50 Ohm
vclk0    clks0   0     pulse(0 {vdd} 1.0n   25p 25p 225p 500p)
vclk1    clks1   0     pulse(0 {vdd} 1.125n 25p 25p 225p 500p)
vclk2    clks2   0     pulse(0 {vdd} 1.25n  25p 25p 225p 500p)
vclk3    clks3   0     pulse(0 {vdd} 1.375n 25p 25p 225p 500p)
rclk0    clks0   clk0  50
rclk1    clks1   clk1  50
rclk2    clks2   clk2  50
rclk3    clks3   clk3  50

* CTLE stand-in
* Each side is an ideal source behind a 2 kOhm rppd. The slicers' own input
* capacitance closes the 20 ps output time constant. Each step comes 62.5 ps
* after a clk0 edge, well before slicer 0 samples again.
vinp     srcp    0     pwl(
+ 0      {vcm1+vres/2}  1.075n {vcm1+vres/2}  1.085n {vcm1-vres/2}  1.575n {vcm1-vres/2}
+ 1.585n {vcm1+vres/2}  2.075n {vcm1+vres/2}  2.085n {vcm1-vres/2}  2.575n {vcm1-vres/2}
+ 2.585n {vcm2+vres/2}  3.075n {vcm2+vres/2}  3.085n {vcm2-vres/2}  3.575n {vcm2-vres/2}
+ 3.585n {vcm2+vres/2}  4.075n {vcm2+vres/2}  4.085n {vcm2-vres/2}  4.575n {vcm2-vres/2}
+ 4.585n {vcm3+vkick/2} 6.575n {vcm3+vkick/2} 6.585n {vcm3-vkick/2} )
vinn     srcn    0     pwl(
+ 0      {vcm1-vres/2}  1.075n {vcm1-vres/2}  1.085n {vcm1+vres/2}  1.575n {vcm1+vres/2}
+ 1.585n {vcm1-vres/2}  2.075n {vcm1-vres/2}  2.085n {vcm1+vres/2}  2.575n {vcm1+vres/2}
+ 2.585n {vcm2-vres/2}  3.075n {vcm2-vres/2}  3.085n {vcm2+vres/2}  3.575n {vcm2+vres/2}
+ 3.585n {vcm2-vres/2}  4.075n {vcm2-vres/2}  4.085n {vcm2+vres/2}  4.575n {vcm2+vres/2}
+ 4.585n {vcm3-vkick/2} 6.575n {vcm3-vkick/2} 6.585n {vcm3+vkick/2} )
xsrcp    srcp    vp    0     rppd w=0.5u l=3.66u
xsrcn    srcn    vn    0     rppd w=0.5u l=3.66u

* ----------------------------------------------------------------------------
* Slicers and their loads
* ----------------------------------------------------------------------------

xs0      vp vn clk0 q0 qb0 vdd 0 rx_slicer
xs1      vp vn clk1 q1 qb1 vdd 0 rx_slicer
xs2      vp vn clk2 q2 qb2 vdd 0 rx_slicer
xs3      vp vn clk3 q3 qb3 vdd 0 rx_slicer

cq0      q0      0     5f
cqb0     qb0     0     5f
cq1      q1      0     5f
cqb1     qb1     0     5f
cq2      q2      0     5f
cqb2     qb2     0     5f
cq3      q3      0     5f
cqb3     qb3     0     5f

* The latches start in the state opposite to slicer 0's first decision.
.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk0) v(q0) v(qb0) v(xs0.pre) i(vdd) i(vclk0)
tran 1p 5.1n 0 5p

let vhalf = 0.5*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let vlow  = 0.1*v(vdd)[0]

* ----------------------------------------------------------------------------
* Resolve time, slicer 0
* ----------------------------------------------------------------------------
* Each window closes 560 ps after its edge. The next decision cannot reach
* q and qb by then, and a wrong or later one finds no crossing, so its
* figure is not printed.

meas tran edge060p when v(clk0)=vhalf rise=1 from=1.95n to=2.1n
meas tran q060p    when v(q0)=vhigh   rise=1 from=1.95n to=2.57n
meas tran qb060p   when v(qb0)=vlow   fall=1 from=1.95n to=2.57n
meas tran edge060n when v(clk0)=vhalf rise=1 from=2.45n to=2.6n
meas tran q060n    when v(q0)=vlow    fall=1 from=2.45n to=3.07n
meas tran qb060n   when v(qb0)=vhigh  rise=1 from=2.45n to=3.07n
meas tran edge072p when v(clk0)=vhalf rise=1 from=3.95n to=4.1n
meas tran q072p    when v(q0)=vhigh   rise=1 from=3.95n to=4.57n
meas tran qb072p   when v(qb0)=vlow   fall=1 from=3.95n to=4.57n
meas tran edge072n when v(clk0)=vhalf rise=1 from=4.45n to=4.6n
meas tran q072n    when v(q0)=vlow    fall=1 from=4.45n to=5.07n
meas tran qb072n   when v(qb0)=vhigh  rise=1 from=4.45n to=5.07n

let resolve_ps_cm060 = 1e12*max(max(q060p, qb060p) - edge060p, max(q060n, qb060n) - edge060n)
let resolve_ps_cm072 = 1e12*max(max(q072p, qb072p) - edge072p, max(q072n, qb072n) - edge072n)
print resolve_ps_cm060
print resolve_ps_cm072

* ----------------------------------------------------------------------------
* Precharge edge
* ----------------------------------------------------------------------------
* Other phases sample 125, 250, 375 and 500 ps after slicer 0.

meas tran edgepre  when v(clk0)=vhalf rise=1 from=2.95n to=3.1n
meas tran fallpre  when v(xs0.pre)=vhalf fall=1 from=3.2n to=3.45n
let delaypre = fallpre - edgepre
let gaps = abs(delaypre - 125e-12*vector(5))
let precharge_gap_ps = 1e12*vecmin(gaps[1,4])
print precharge_gap_ps

* ----------------------------------------------------------------------------
* Supply current, one slicer
* ----------------------------------------------------------------------------
* The clock power is what the pin draws from its 50 Ohm source.

meas tran supply   avg i(vdd) from=2n to=4n
let clkdrive = -v(clk0)*i(vclk0)
meas tran clkpower avg clkdrive from=2n to=4n
let supply_ua = -1e6*supply/4
let clock_uw  = 1e6*clkpower
print supply_ua
print clock_uw

* ----------------------------------------------------------------------------
* Decision-dependent kick
* ----------------------------------------------------------------------------
* clk0 is held low, so what reaches vp and vn at slicer 0's sampling edges
* comes from the other three. They decide 1 in the first record and 0 in the
* second, and the differential error at vp and vn, less the source's own
* step, is compared within 20 ps of slicer 0's edges.

alter @vclk0[pulse] = [ 0 0 1.0n 25p 25p 225p 500p ]
save v(vdd) v(q1) v(q2) v(q3) v(vp) v(vn) v(srcp) v(srcn)
tran 1p 8.6n 0 5p

let vhalf = 0.5*v(vdd)[0]
meas tran qpos1 find v(q1) at=6.45n
meas tran qpos2 find v(q2) at=6.45n
meas tran qpos3 find v(q3) at=6.45n
meas tran qneg1 find v(q1) at=8.45n
meas tran qneg2 find v(q2) at=8.45n
meas tran qneg3 find v(q3) at=8.45n
let lowest  = min(qpos1, min(qpos2, qpos3))
let highest = max(qneg1, max(qneg2, qneg3))
let decided = (lowest gt vhalf) * (highest lt vhalf)
set decision = 0
if decided
  set decision = 1
end

* linearize makes a new plot, so the decision is carried in a variable.
linearize v(vp) v(vn) v(srcp) v(srcn)
let error = v(vp) - v(vn) - v(srcp) + v(srcn)
let step  = 1e-12
let shift = 2e-9/step
let worst = 0
foreach edge 5.5125e-9 6.0125e-9 6.5125e-9
  let first = floor($edge/step) - 20
  let last  = first + 40
  let split = vecmax(abs(error[first,last] - error[first+shift,last+shift]))
  let worst = max(worst, split)
end
if $decision
  let kick_mv = 1e3*worst
  print kick_mv
else
  echo the slicers did not decide as driven, so no kick is reported
end
.endc

.end
