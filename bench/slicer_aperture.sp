* slicer_aperture testbench

* ----------------------------------------------------------------------------
* slicer_aperture.sp : effective sampling instant of a slicer
* ----------------------------------------------------------------------------

.param vcm=0.66 vstep=20m
.param tstep=1.35n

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
* The input steps from -20 mV to +20 mV with a 10 ps ramp centred on tstep,
* near slicer 0's second sampling edge at 1.5125 ns.
vinp     srcp    0     pwl(0 {vcm-vstep/2} {tstep-5p} {vcm-vstep/2} {tstep+5p} {vcm+vstep/2})
vinn     srcn    0     pwl(0 {vcm+vstep/2} {tstep-5p} {vcm+vstep/2} {tstep+5p} {vcm-vstep/2})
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

.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk0) v(q0) v(qb0)

* Slicer 0 decides 0 at its first edge and 1 at its second when the step
* comes early enough. Its latch is read 240 ps after the second edge. The
* bracket opens 400 ps before that edge, because the four slicers' input
* capacitance behind 2 kOhm slows the step at vp and vn.
* bracket ends
set early = 1.11e-9
set late  = 1.61e-9
set ends  = 0
alterparam tstep = $early
reset
tran 1p 1.76n 0 5p
meas tran qearly find v(q0) at=1.7525n
meas tran qbearly find v(qb0) at=1.7525n
if qearly gt qbearly
  set ends = 1
end
alterparam tstep = $late
reset
tran 1p 1.76n 0 5p
meas tran qlate find v(q0) at=1.7525n
meas tran qblate find v(qb0) at=1.7525n
if qlate gt qblate
  set ends = 0
end

* bisection
repeat 12
  let middle = ($early + $late)/2
  set mid = "$&middle"
  alterparam tstep = $mid
  reset
  tran 1p 1.76n 0 5p
  meas tran qmid find v(q0) at=1.7525n
  meas tran qbmid find v(qb0) at=1.7525n
  if qmid gt qbmid
    set early = "$mid"
  else
    set late = "$mid"
  end
end

let vhalf = 0.5*v(vdd)[0]
meas tran edge when v(clk0)=vhalf rise=2
if $ends
  let sample_delay_ps = 1e12*(($early + $late)/2 - edge)
  print sample_delay_ps
else
  echo the slicer did not decide both ways across the bracket, so no delay is reported
end
.endc

.end
