* ----------------------------------------------------------------------------
* clocks_running.inc : four quarter-rate sampling phases
* ----------------------------------------------------------------------------
* The deck sets clock_period and clock_delay, the first rising edge.

vck0   ck0    0      pulse(0 {vdd} {clock_delay}                    25p 25p {clock_period/2-25e-12} {clock_period})
vck1   ck1    0      pulse(0 {vdd} {clock_delay+clock_period/4}     25p 25p {clock_period/2-25e-12} {clock_period})
vck2   ck2    0      pulse(0 {vdd} {clock_delay+clock_period/2}     25p 25p {clock_period/2-25e-12} {clock_period})
vck3   ck3    0      pulse(0 {vdd} {clock_delay+3*clock_period/4}   25p 25p {clock_period/2-25e-12} {clock_period})
