* slicer_offset testbench

* ----------------------------------------------------------------------------
* slicer_offset.sp : slicer input offset by bisection
* ----------------------------------------------------------------------------
* One slicer samples a DC differential three times per run, and ten runs
* halve a +-40 mV bracket down to 0.08 mV. The decision is read from the
* latch nodes 270 ps after the third edge, just before the precharge, so an
* input that has not fully resolved by then still counts by its sign.

.param vcm=0.66
.csparam vcm={vcm}

* ----------------------------------------------------------------------------
* Supply, clock and input
* ----------------------------------------------------------------------------

vdd      vdd     0     dc {vdd}

vclk     clks    0     pulse(0 {vdd} 0.2n 25p 25p 225p 500p)
rclk     clks    clk   50

* CTLE stand-in, 2 kOhm each side
vinp     srcp    0     dc {vcm} ac 0.5
vinn     srcn    0     dc {vcm} ac -0.5
xsrcp    srcp    vp    0     rppd w=0.5u l=3.66u
xsrcn    srcn    vn    0     rppd w=0.5u l=3.66u

* ----------------------------------------------------------------------------
* Slicer under test
* ----------------------------------------------------------------------------

* zero-volt sources read the input current
vmp      vp      inp   dc 0
vmn      vn      inn   dc 0
xdut     inp inn clk q qb vdd 0 rx_slicer
cq       q       0     5f
cqb      qb      0     5f

.ic v(q)=0 v(qb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------
* The slicer is held in precharge (clk low) and driven differentially, and
* the capacitance of one input is read at 1 GHz.

ac lin 1 1g 1g
let cin_ff = 1e15*imag(i(vmp)/v(inp))/(2*pi*1e9)
print cin_ff

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------

save v(vdd) v(xdut.setb) v(xdut.resetb)

* Each tran makes a plot of its own, so the bracket is kept in variables.
* bracket ends
set lo = -0.04
set hi = 0.04
set ends = 0
alter vinp dc = vcm + $lo/2
alter vinn dc = vcm - $lo/2
tran 1p 1.48n 0 5p
let split = v(xdut.resetb)[length(v(xdut.resetb))-1] - v(xdut.setb)[length(v(xdut.setb))-1]
if split lt 0
  set ends = 1
end
alter vinp dc = vcm + $hi/2
alter vinn dc = vcm - $hi/2
tran 1p 1.48n 0 5p
let split = v(xdut.resetb)[length(v(xdut.resetb))-1] - v(xdut.setb)[length(v(xdut.setb))-1]
if split lt 0
  set ends = 0
end

* bisection
repeat 10
  let middle = ($lo + $hi)/2
  set mid = "$&middle"
  alter vinp dc = vcm + middle/2
  alter vinn dc = vcm - middle/2
  tran 1p 1.48n 0 5p
  let split = v(xdut.resetb)[length(v(xdut.resetb))-1] - v(xdut.setb)[length(v(xdut.setb))-1]
  if split gt 0
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end

if $ends
  let offset_mv = 1e3*($lo + $hi)/2
  print offset_mv
else
  echo the slicer did not decide both ways across the bracket, so no offset is reported
end
.endc

.end
