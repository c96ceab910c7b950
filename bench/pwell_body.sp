* pwell_body testbench

* ----------------------------------------------------------------------------
* pwell_body.sp : body bias of the p-well test cell
* ----------------------------------------------------------------------------
* Each transistor is held near threshold with its drain across the supply, and
* its well is stepped by 0.3 V of forward bias.

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsup   vdd   0     dc {vdd}
vd     d     0     dc {vdd}
vg     g     0     dc 0.5
vpw    vpw   0     dc 0
vdp    dp    0     dc 0
vgp    vdd   gp    dc 0.5
vnw    vdd   vnw   dc 0

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------

xdut   d     g     0     dp    gp    vdd   vpw   vnw   vdd   0     pwell_test

.control
set num_threads=1

* wells at their rails
op
let nmos_zero = -i(vd)
let pmos_zero = i(vdp)
set nmos_zero = "$&nmos_zero"
set pmos_zero = "$&pmos_zero"

* wells forward biased
alter vpw dc = 0.3
alter vnw dc = 0.3
op
let nmos_biased = -i(vd)
let pmos_biased = i(vdp)
let pwell_na = abs(i(vpw))*1e9
let nwell_na = abs(i(vnw))*1e9

let nmos_ua = $nmos_zero*1e6
let pmos_ua = $pmos_zero*1e6
let nmos_change_pct = 100*(nmos_biased/$nmos_zero - 1)
let pmos_change_pct = 100*(pmos_biased/$pmos_zero - 1)
print nmos_ua pmos_ua nmos_change_pct pmos_change_pct pwell_na nwell_na
.endc

.end
