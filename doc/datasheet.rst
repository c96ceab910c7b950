margin-receiver datasheet
=========================

1 Description
-------------

margin-receiver is one 8 Gb/s NRZ optical receiver lane for IHP SG13G2 at
1.2 V. A 20 fF waveguide photodiode, joined through a 5.5 fF hybrid bond,
drives a multi-stage inverter TIA. An inverter CTLE follows, and a replica
TIA and CTLE give the reference, so the four StrongARM slicers see main minus
replica and supply ripple arrives as common mode. A DC-cancellation loop sinks
the mean photocurrent at the main TIA input. The slicers sample on four 2 GHz
phases and hold their decisions for a clock period.

Every figure in this datasheet is marked schematic, extracted or model. At
this stage all of them are schematic: ngspice 45 on the hand-written
netlists in spice/ with estimated wire loads, from the run named with each
table. No layout has been drawn and no model has been built. Noise is
small-signal .noise only, because ngspice has no periodic noise analysis.

2 Ports
-------

The lane's ports are listed in the next table.

=========  =========  =========================  ==========================================
Port       Direction  Level                      Description
=========  =========  =========================  ==========================================
pd         in         20 uA mean, 10 to 30 uA    photodiode current, 25.5 fF source
clk0..3    in         CMOS, 2 GHz, 125 ps apart  sampling clock of slicer 0..3, rising edge
d0..3      out        CMOS                       decision of slicer 0..3, held one period
vdd        supply     1.14 to 1.26 V             shared with SerDes logic
vss        ground     0 V                        also the return of the photodiode
=========  =========  =========================  ==========================================

3 Blocks
--------

The leaf blocks are listed in the next table, with their supply current at
tt. The analog blocks' currents come from one operating point of the lane's
blocks on separate supplies (plain ngspice), the slicer's from the
slicer_resolve bench with its clock running at 2 GHz.

============  ============================================================  ===========
Block         Contents                                                      Current, tt
============  ============================================================  ===========
rx_tia_pair   two TIAs: input inverter, middle inverter with RF2 and a      1.34 mA
              diode-inverter load, output inverter with a diode-inverter
              load and RF of 5.36 kOhm, and the replica's 25.5 fF dummy
rx_ctle_pair  two CTLEs: rppd and cap_cmim degenerated inverter into a      0.16 mA
              rppd-degenerated diode-connected inverter
rx_dcoc       rhigh and cap_cmim low-pass, folded NMOS-input error          3 uA
              amplifier on 2 pF, degenerated NMOS sink and its copy, bias
rx_slicer     cascoded preamplifier, StrongARM with a boosted tail held     0.64 mA
              at ground in precharge, series precharge ended by the clock   each, 2 GHz
              pin, SR latch driven from the latch nodes
============  ============================================================  ===========

4 Performance
-------------

Every row of the specification is listed in the README's results table,
with its worst value over the four corners tt (1.2 V, 27 C), ss_hot (1.14 V,
85 C), ss_cold (1.14 V, 0 C) and ff_cold (1.26 V, 0 C) and whether it is
met. All those figures are schematic, from the run that the README names.

The benches also print figures that no row judges. The next table holds
those at tt, from `signoff sim` of each named bench on the schematic.

================================  ==========  =========================
Figure                            Value       Bench
================================  ==========  =========================
TIA loop gain at dc               17.1 dB     tia_loop
TIA loop crossover                1.32 GHz    tia_loop
DC-loop crossover                 0.26 MHz    dc_loop
Sink current, loop settled        19.9 uA     offset
Slicer common mode                0.656 V     offset
CTLE gain at 100 MHz              -3.7 dB     ctle_ac
Output-stage gain-bandwidth       6.6 GHz     stage_gbw
Slicer input capacitance          22.5 fF     slicer_offset
Slicer sampling delay, source     -195 ps     slicer_aperture
Slicer clock power, one pin       297 uW      slicer_resolve
================================  ==========  =========================

5 Verification status
---------------------

The following were run: every lane bench at the four corners, 20 mismatch
samples of the offset bench at tt and of the supply-rejection bench at every
corner, the PRBS run at 8 Gb/s at every corner and at 10 Gb/s at tt, and
the design-review runs of doc/review_runs.txt.

Junction areas and perimeters of every MOS come from the kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits, which compute them from w and the
finger count ng when as and ad are left at zero. An operating-point dump
showed as = 0.68 pm^2 and ps = 5.36 um for an NMOS of w = 2 um and ng = 2.

The following were not run or are not built: the layout and its extraction,
so no figure is extracted; the real-number model, so no model figure exists
and the model agreement row is open; periodic noise of the clocked slicers.
The unmet rows stand in signoff/pending with their best figures.
