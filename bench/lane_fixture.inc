* ----------------------------------------------------------------------------
* lane_fixture.inc : photodiode, supply and clocks around rx_lane
* ----------------------------------------------------------------------------
* The deck drives vsrc with its supply source, pd_src with its photocurrent
* and ck0 to ck3 with clocks_running.inc or clocks_held.inc.

* lane netlist
* The blocks are included as well, so that a configuration that supplies only
* some of them still has the others. signoff drops the copies it supplies.
.include $ROOT/spice/rx_lane.spice
.include $ROOT/spice/rx_tia_pair.spice
.include $ROOT/spice/rx_ctle_pair.spice
.include $ROOT/spice/rx_dcoc.spice
.include $ROOT/spice/rx_slicer.spice
.include $ROOT/spice/rx_well_bias.spice

* photodiode and hybrid bond
vipd   pd_src pd     0
cpd    pd     0      20f
cbond  pd     0      5.5f

* supply source impedance
rsup   vsrc   vsup_r 0.5
vidd   vsup_r vdd    0

* clock source impedance
rck0   ck0    clk0   50
rck1   ck1    clk1   50
rck2   ck2    clk2   50
rck3   ck3    clk3   50
