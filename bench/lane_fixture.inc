* ----------------------------------------------------------------------------
* lane_fixture.inc : photodiode, supply and clocks around rx_lane
* ----------------------------------------------------------------------------
* The deck drives vsrc with its supply source and pd_src with its photocurrent
* source, and sets clock_amp, clock_period and clock_delay.

* photodiode and hybrid bond
vipd   pd_src pd     0
cpd    pd     0      20f
cbond  pd     0      5.5f

* supply source impedance
rsup   vsrc   vsup_r 0.5
vidd   vsup_r vdd    0

* four sampling phases through 50 Ohm
vck0   ck0    0      pulse(0 {clock_amp} {clock_delay}                    25p 25p {clock_period/2-25e-12} {clock_period})
vck1   ck1    0      pulse(0 {clock_amp} {clock_delay+clock_period/4}     25p 25p {clock_period/2-25e-12} {clock_period})
vck2   ck2    0      pulse(0 {clock_amp} {clock_delay+clock_period/2}     25p 25p {clock_period/2-25e-12} {clock_period})
vck3   ck3    0      pulse(0 {clock_amp} {clock_delay+3*clock_period/4}   25p 25p {clock_period/2-25e-12} {clock_period})
rck0   ck0    clk0   50
rck1   ck1    clk1   50
rck2   ck2    clk2   50
rck3   ck3    clk3   50
