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
phases and hold their decisions for a clock period. An adaptive well bias
forward biases the nwell and the isolated p-well of the TIA and CTLE pairs
at the slow corners, and both TIAs run from an RC-filtered supply.

Every figure in this datasheet is marked schematic, extracted or model.
Schematic figures are ngspice 45 on the hand-written netlists in spice/ with
estimated wire loads. Extracted figures simulate the C-only extraction of
both drawn pairs, or of one of them, with the other blocks as schematics.
The lane rows are extracted in this sense. No model has
been built. Noise is small-signal .noise only, because ngspice has no
periodic noise analysis and its devices are silent in transient.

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
tt. The TIA and DC-loop currents come from one operating point of the lane's
blocks on separate supplies (plain ngspice, revision 2, not run again), the
CTLE's is revision 2's 0.16 mA scaled by its doubled sizes (not run), and
the slicer's and the well bias's come from the slicer_resolve and well_bias
benches (schematic).

=============  ===========================================================  ===========
Block          Contents                                                     Current, tt
=============  ===========================================================  ===========
rx_tia_pair    two TIAs on a 10 Ohm / 25 pF filtered supply: input          1.34 mA
               inverter, middle inverter with RF2 of 3.2 kOhm and a         (rev. 2)
               diode-inverter load, output inverter with a diode-inverter
               load, RF of 5.36 kOhm with CF of about 6 fF across it, and
               the replica's 25.5 fF dummy
rx_ctle_pair   two CTLEs: rppd and cap_cmim degenerated inverter (5.8 um    0.32 mA
               NMOS, 0.76 kOhm, 104 fF) into an rppd-degenerated            (scaled,
               diode-connected inverter                                     not run)
rx_dcoc        rhigh and cap_cmim low-pass, folded NMOS-input error         3 uA
               amplifier on 2 pF, degenerated NMOS sink and its copy, bias
rx_slicer      cascoded preamplifier (2.4/0.25 um pair), StrongARM with a   0.58 mA
               boosted tail held at ground in precharge, series precharge   each, 2 GHz
               ended by the clock pin, SR latch driven from the latch nodes
rx_well_bias   replica inverter against a constant-gm reference, error     146 uA
               amplifier, divider clamp at 0.315 vdd, hold and soft start,
               3 pF decoupling on each well
=============  ===========================================================  ===========

The TIA and CTLE pairs are drawn by layout/rx_pairs.py, main and replica
interleaved finger by finger, and pass DRC and LVS
(doc/layout_rx_tia_pair.png, doc/layout_rx_ctle_pair.png). Every lane bench
simulates them from their C-only extraction, and the other blocks as
schematics with the estimated wire loads of spice/rx_lane.spice.

4 Performance
-------------

Every row of the specification is listed in the README's results table,
with its worst value over the four corners tt (1.2 V, 27 C), ss_hot (1.14 V,
85 C), ss_cold (1.14 V, 0 C) and ff_cold (1.26 V, 0 C) and whether it is
met. Those figures are schematic or extracted as the table says, from the
runs that the README names.

The benches also print figures that no row judges. The next table holds
those at tt, from `signoff sim` of each named bench on the design of commit
b5569ce, with the drawn pairs extracted where the bench holds them.

================================  ==========  =========================
Figure                            Value       Bench
================================  ==========  =========================
TIA loop gain at dc               16.4 dB     tia_loop
TIA loop crossover                1.29 GHz    tia_loop
DC-loop crossover                 0.27 MHz    dc_loop
Sink current, loop settled        19.9 uA     offset
Slicer common mode                0.665 V     offset
CTLE gain at 100 MHz              -3.5 dB     ctle_ac
CTLE boost                        0.2 dB      ctle_ac
Output-stage gain-bandwidth       4.2 GHz     stage_gbw
Forward well bias                 0.149 V     well_bias
Slicer input capacitance          6.8 fF      slicer_offset
Slicer sampling delay, source     -85 ps      slicer_aperture
Slicer sampling delay, in lane    -43 ps      prbs (probe slicer)
================================  ==========  =========================

The slicer_aperture figure is the step time at the 2 kOhm source, so it
holds the source's time constant; the probe slicer of the PRBS run reads the
step at the slicer's own input.

5 Verification status
---------------------

The following were run: `signoff run` on signoff/margin_receiver.toml
(every lane bench at the four corners with the drawn pairs extracted, 20
mismatch samples of the offset and supply-rejection benches at every
corner, the PRBS run at 8 Gb/s at every corner and at 10 Gb/s at tt), on
signoff/rx_tia_pair.toml and signoff/rx_ctle_pair.toml (DRC, LVS, and the
ac, noise and psrr benches on each drawn pair's extraction at the four
corners), on signoff/pwell_test.toml, the crossed corners of
doc/crossed_runs.txt and the design-review runs of doc/review_runs.txt,
both with the drawn pairs extracted.

Junction areas and perimeters of every MOS come from the kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits, which compute them from w and the
finger count ng when as and ad are left at zero. An operating-point dump
showed as = 0.68 pm^2 and ps = 5.36 um for an NMOS of w = 2 um and ng = 2,
and a forward-biased body conducts in simulation (1.7 uA peak into both
wells during start-up, startup bench).

The following were not run or are not built: the real-number model, so no
model figure exists and the model agreement row is open; periodic noise of
the clocked slicers. The lane top level is not drawn, so the wires between
blocks stay estimates. The unmet rows stand in signoff/pending with their
best figures.
