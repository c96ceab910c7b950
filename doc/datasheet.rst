margin-receiver datasheet
=========================

1 Description
-------------

margin-receiver is one 8 Gb/s NRZ optical receiver lane for IHP SG13G2 at
1.2 V. A 20 fF waveguide photodiode, joined through a 5.5 fF hybrid bond,
drives a multi-stage inverter TIA: an input inverter and two inverter
post-amplifiers inside one feedback resistor RF, with a local resistor RF2
around the middle stage. An inverter CTLE follows. A replica TIA and CTLE
give the reference, so the four StrongARM slicers see main minus replica
and supply ripple arrives as common mode. A DC-cancellation loop sinks the
mean photocurrent at the main TIA input. The slicers sample on four 2 GHz
phases and hold their decisions for a clock period. An adaptive well bias
forward biases the nwell and the isolated p-well of the TIA and CTLE pairs
at the slow corners, and both TIAs run from an RC-filtered supply.

Every figure in this datasheet is marked schematic, extracted or model.
Schematic figures are ngspice 45 on the hand-written netlists in spice/ with
estimated wire loads. Extracted figures simulate the C-only extraction of
both drawn pairs, or of one of them, with the other blocks as schematics.
Model figures come from the real-number model of section 7. Noise is
small-signal .noise only, because ngspice has no periodic noise analysis
and its devices are silent in transient.

2 Block diagram
---------------

The signal path is shown below. The lane has no logic: the decisions leave
as four CMOS outputs, and the PRBS checkers live in the benches and in the
model's testbench.

::

   pd --> main TIA ----------> main CTLE ------+-- vp -->+
    |     (3 inverters, RF, RF2, CF)           |         +-- rx_slicer x4 --> d0..d3
    |     replica TIA -------> replica CTLE ---+-- vn -->+        ^ clk0..clk3
    |       25.5 fF cap_cmim dummy, sink copy  |
    +-- sink <-- degenerated NMOS <-- integrator <-- rhigh/cap_cmim low-pass <-- vp, vn
                                     (rx_dcoc)
   rx_well_bias: forward bias of the pairs' nwell and p-well

3 Ports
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

4 Operating conditions and corners
----------------------------------

Every row is judged at the four corners of the next table. Slow corners
take the kit's high resistor and capacitor decks, fast ones the low.

=========  =======  =======  ===========  =============================
Corner     Process  Supply   Temperature  Resistor and capacitor decks
=========  =======  =======  ===========  =============================
tt         tt       1.20 V   27 C         typical
ss_hot     ss       1.14 V   85 C         high (wcs)
ss_cold    ss       1.14 V   0 C          high (wcs)
ff_cold    ff       1.26 V   0 C          low (bcs)
=========  =======  =======  ===========  =============================

Each run starts from the operating point at 20 uA mean photocurrent. The
PRBS runs drive four periods of PRBS7 at 8 Gb/s with 20 uApp swing and 20 ps
edges, with a 30 mVpp 150 MHz tone on the supply behind 0.5 Ohm, and the four
clock phases through 50 Ohm with 25 ps edges. clk0's first rising edge
starts 268 ps after a bit boundary of the photocurrent (393 ps into the
record), and the four phases keep that phase at every corner. The crossed
corners of doc/crossed_runs.txt (process, supply and temperature set
against each other) are run outside CI.

5 Blocks
--------

The leaf blocks are listed in the next table, with their supply current at
tt. The TIA, CTLE and DC-loop currents come from one operating point of the
lane at tt with the drawn pairs extracted and the clocks held low, run on
the ac bench's deck as `signoff sim` wrote it on commit 07c010f with each
block's supply through its own ammeter (a scratch copy of that deck, not
kept). The slicer's and the well bias's come from the slicer_resolve and
well_bias benches (schematic).

=============  ===========================================================  ===========
Block          Contents                                                     Current, tt
=============  ===========================================================  ===========
rx_tia_pair    two TIAs on a 10 Ohm / 25 pF filtered supply: input          1.49 mA
               inverter, middle inverter with RF2 of 3.2 kOhm and a
               diode-inverter load, output inverter with a diode-inverter
               load, RF of 5.36 kOhm with CF of about 6 fF across it, and
               the replica's 25.5 fF dummy
rx_ctle_pair   two CTLEs: rppd and cap_cmim degenerated inverter (5.8 um    0.355 mA
               NMOS, 0.76 kOhm, 104 fF) into an rppd-degenerated
               diode-connected inverter
rx_dcoc        rhigh and cap_cmim low-pass, folded NMOS-input error         2.9 uA
               amplifier on 2 pF, degenerated NMOS sink and its copy, bias
rx_slicer      cascoded preamplifier (2.4/0.25 um pair), StrongARM with a   0.58 mA
               boosted tail held at ground in precharge, series precharge   each, 2 GHz
               ended by the clock pin, SR latch driven from the latch
               nodes
rx_well_bias   replica inverter against a constant-gm reference, error      146 uA
               amplifier, divider clamp at 0.315 vdd, hold and soft start,
               3 pF decoupling on each well
=============  ===========================================================  ===========

The TIA and CTLE pairs are drawn by layout/rx_pairs.py, main and replica
interleaved finger by finger, with dummies at the row ends and the RF and
CTLE resistors as matched segments side by side. Both pass DRC and LVS in
their own configurations (signoff/rx_tia_pair.toml, signoff/rx_ctle_pair.toml).
The layouts are shown in doc/layout_rx_tia_pair.png and
doc/layout_rx_ctle_pair.png. Every lane bench simulates them from their
C-only extraction, and the other blocks as schematics with the estimated
wire loads of spice/rx_lane.spice. The lane's top level is not drawn.

6 Performance
-------------

Every row of the specification, and every own row, is listed in the
README's results table with its limit, its worst value over the four
corners, the corner, and whether it is met, from `signoff run
signoff/margin_receiver.toml --release` on commit 69a6143. The same run
gives the figures below. The transistor rows there are extracted in the sense of section 1,
except the slicer's own rows, which are schematic, and the model rows.

The next table summarises the main figures from that run.

====================================  ============  ==================  ==========
Figure                                Limit         Worst (corner)      Source
====================================  ============  ==================  ==========
Transimpedance at 100 MHz             >= 68 dBohm   69.00 (ff_cold)     extracted
-3 dB bandwidth                       >= 3.5 GHz    1.61 GHz (ss_cold)  extracted
Peaking                               <= 1.5 dB     0 dB (all)          extracted
Input-referred noise, 1 MHz to 8 GHz  <= 0.6 uA     0.244 uA (ff_cold)  extracted
Supply-to-differential gain           <= -20 dB     -38.0 dB (ff_cold)  extracted
Same, worst of 20 mismatch samples    <= -20 dB     -28.3 dB (ss_cold)  extracted
Offset at the slicer input, 20 samp.  <= 6 mV       3.82 mV (ss_hot)    extracted
Slicer offset, sigma of 20 samples    reported      7.86 mV (tt)        schematic
Bit errors, PRBS7 at 8 Gb/s           0             125 (ss_hot)        extracted
Power at tt, 8 Gb/s                   <= 24 mW      4.97 mW             extracted
Model eye against transistors         <= 15%        1530% (ss_hot)      model
====================================  ============  ==================  ==========

The slicer offset's sigma is 7.86 mV over the row's 20 fixed samples at
tt; 100 samples of the same bench give 10.6 mV at tt, 11.6 mV at ss_hot,
10.7 mV at ss_cold and 10.2 mV at ff_cold, and single samples reach -29
and 31 mV (`signoff sim signoff/margin_receiver.toml slicer_offset
--corner C --samples 100` at each corner on commit 07c010f, schematic).

The PRBS run at tt opens an eye of 14.0 mV at the slicer input (best phase)
and 93 ps around the slicers' own sampling instant, and makes no error in
490 compared bits (doc/eye_tt.png). The ac response at the four corners is
plotted in doc/ac_corners.png. The slow corners make errors, and the
bandwidth row is held by the inverters' speed at ss_cold
(doc/plan_revision.rst, sections 8.5 and 9).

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
holds the source's time constant. The probe slicer of the PRBS run reads the
step at the slicer's own input.

7 Model
-------

7.1 Equations
~~~~~~~~~~~~~

model/rx_lane_model.sv is a real-number SystemVerilog model of the lane,
run under Verilator with one time step of 1/32 UI (3.9 ps). Its input
current i_in is the photocurrent less the sink current plus the input noise.
The front end is a sum of first-order sections:

    V_fe(s) = [fe_d + sum_k r_k / (s - p_k)] I_in(s)

with complex poles p_k in conjugate pairs, each section discretized exactly
over one step. The supply tone s(t) moves the front end's gain and delay,
behind the supply by supply_lag:

    v(t) = (1 + supply_gain_mod s_l(t)) v_fe(t - fe_delay - supply_delay_mod s_l(t)) + supply_gain s(t)

with s_l(t) = s(t - supply_lag), the delayed wave read between steps. The
DC-cancellation loop senses v through the low-pass d v_sense/dt = dc_ws
(v - v_sense) and integrates it into the sink, d i_sink/dt = (dc_wu /
dc_zt0) v_sense, which gives the closed-loop high-pass of the lane. The
input noise is a seeded Gaussian current with one-sided density
noise_density. Four slicers sample v on the four phases at sample_time +
(4 m + k) UI, compare it with their offsets offset_k, and hold the decision
in an SR latch. The testbench (model/rx_lane_tb.sv) holds its own PRBS7 and
PRBS15 source and a checker that locks onto the decisions and counts each
wrong bit once.

7.2 Coefficients
~~~~~~~~~~~~~~~~

measure/model_fit.py takes the coefficients from block runs at each
corner, made by the model bench itself:

- dc_zt0, dc_wu and dc_ws from the ac bench's response from 10 kHz to
  20 MHz;
- the poles, residues and fe_delay from a 6-pole vector fit of the same
  response from 30 MHz to 20 GHz with the loop divided out, the delay being
  the best of a 5 ps grid;
- supply_gain from the psrr bench at 150 MHz;
- supply_gain_mod, supply_delay_mod and supply_lag from a 30 ns transient
  of the lane with a 1.5 GHz sine photocurrent of 20 uApp and the supply
  tone (bench/model_supply.sp), by a least-squares fit of the carrier's
  modulation;
- noise_density from the noise bench, so that the model's output noise from
  1 MHz to 8 GHz equals the bench's through the measured response;
- the slicer offset from the slicer_offset bench, and for the curves of
  section 8 its mean and sigma over 20 mismatch samples at the corner.

An ac run at a second supply cannot give the modulation, because the well
bias and the DC loop follow a slow supply step but not the tone. The model
adds the delay swing of the tone to fe_delay, so that the modulated delay
never turns negative. The next table gives the coefficients of the model
bench's runs at the four corners (`signoff sim` of the model bench on
commit 78fc910, drawn pairs extracted).

============================  =========  =========  =========  =========
Coefficient                   tt         ss_hot     ss_cold    ff_cold
============================  =========  =========  =========  =========
Front-end gain, dBohm         69.68      70.38      70.05      69.02
DC loop dc_wu, MHz            0.274      0.199      0.199      0.381
DC loop dc_ws, MHz            1.107      0.959      0.852      1.371
Low -3 dB corner, MHz         0.221      0.166      0.162      0.301
Worst fit error, %            0.17       0.17       0.10       0.60
fe_delay with reserve, ps     9.5        11.9       17.2       17.1
supply_gain at 150 MHz, dB    -44.4      -43.6      -44.0      -43.7
supply_gain_mod, 1/V          0.84       1.57       3.38       0.39
supply_delay_mod, ps/V        -371       -534       -888       -211
supply_lag, ps                333        400        400        267
Input noise, uA rms           0.228      0.221      0.193      0.244
Slicer offset, nominal, mV    -1.37      -0.59      -0.27      -1.45
============================  =========  =========  =========  =========

At tt the tone of 15 mV moves the front end's delay by 5.6 ps either way and
its gain by 1.3%. The poles and residues of each corner are in the
model_params.txt of its run folder. A short bench, model_fit, runs the same
fit without the PRBS transient, and the own row model_loop_cutoff holds the
model's dc_wu below 1 MHz. The planted fault
tests/faults/integrator_cap_short.patch types the integrator capacitor's
length as 3.65 um for 36.5 um, which moved dc_wu to 2.47 MHz at tt in a
scratch model_fit run on a patched copy of commit 4ebce50. The fault check
of every `signoff run` sees that row fail with the patch applied.

7.3 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs the model without noise or offsets on the PRBS7 record
of the transistor run, runs the transistor lane on it, and compares the two
vertical eyes at the slicer input at their best phase. The next table gives
the result of the runs of section 7.2.

=========  ==========  ================  =========  ==========
Corner     Model, mV   Transistors, mV   Error      Row
=========  ==========  ================  =========  ==========
tt         15.32       14.02             9.3%       met
ss_hot     2.10        0.13              1530%      missed
ss_cold    -6.67       -8.92             25.2%      missed
ff_cold    26.92       23.21             16.0%      missed
=========  ==========  ================  =========  ==========

The model lies 1.3 to 3.7 mV above the transistors at every corner. At
ss_hot the transistors' eye is nearly closed, so no model can meet a
relative bound there until the lane's eye opens. The two attempts and
their analysis are in doc/failures/model-eye-large-signal.rst, and the row
stands in signoff/pending.

8 Bathtub and sensitivity
-------------------------

`make bathtub` and `make sensitivity` run the model of section 7 at every
corner on PRBS15 at 8 Gb/s. Both fit the model from `signoff sim` runs of
the model_fit bench, and take the slicer offsets' mean and sigma from 20
mismatch samples of the slicer_offset bench at each corner. The four
slicers get offsets drawn once from that mean and sigma with a fixed seed,
which puts one slicer 1.3 sigma low at every corner. The statistical bit
error ratio combines the model's noise-free PRBS15 wave (the second of two
periods, with the supply tone and its modulation) with the model's own
noise at the slicer input, once without and once with the drawn offsets.
The counted ratio runs the model with noise and the drawn offsets over four
PRBS15 periods (131,117 bits). The records are doc/bathtub.txt and
doc/sensitivity.txt, written by one run of model/curves.py for both on
commit 78fc910, and the plots doc/bathtub.png and
doc/sensitivity.png. All of it is model.

The next table gives the timing margin at a bit error ratio of 1e-12 with
20 uApp, and the sensitivity at 1e-12 at the best phase, as OMA at a
responsivity of 1 A/W (20 uApp is -17.0 dBm).

=========  ===========  ==============  ============  ==============  ================
Corner     Noise at     Slicer offsets  Margin,       Margin, drawn   Sensitivity,
           slicer, mV   drawn, mV       noise only    offsets         noise only
=========  ===========  ==============  ============  ==============  ================
tt         0.70         2.7 6.5 2.6     52.3 ps       0 (BER 3.0e-2)  12.3 uApp,
                        -10.2                                         -19.1 dBm
ss_hot     0.74         4.1 8.2 4.0     0 (BER        0 (BER 1.1e-1)  not reached
                        -10.2           2.9e-3)
ss_cold    0.62         3.5 7.2 3.4     0 (BER        0 (BER 1.3e-1)  not reached
                        -9.5            1.5e-1)
ff_cold    0.69         2.4 6.0 2.3     86.6 ps       0 (BER 6.1e-8)  6.8 uApp,
                        -10.2                                         -21.7 dBm
=========  ===========  ==============  ============  ==============  ================

With the drawn offsets, the sensitivity at 1e-12 is 40.1 uApp (-14.0 dBm)
at tt and 21.7 uApp (-16.6 dBm) at ff_cold, and it is not reached up to
100 uApp at ss_hot and ss_cold. Bit error ratios in parentheses are the best
phase's where the margin is zero. The counted ratios agree with the
statistical ones where counting reaches, for example 3.1e-2 counted and
3.0e-2 statistical at tt with offsets at 20 uApp.

The offsets were drawn from the sigma of 20 samples, 7.6 to 8.7 mV over
the corners, while 100 samples of the same bench give 10.2 to 11.6 mV
(section 6), so every drawn-offset figure of this section, in the table
and in the text, is optimistic. Even the 20-sample sigma is larger than
half the 20 uApp eye at tt (about 7 mV): the slicer drawn 1.3 sigma low
misses one bit in eight at tt, and the lane needs its slicer offset
trimmed or reduced to reach 1e-12 at 20 uApp (finding X3 of
doc/design_review.rst). On transistors with mismatch, the untrimmed lane
makes errors in the PRBS7 test at tt and ff_cold, because slicer offsets
beyond half the eye are common (48 to 94 errors in 490 bits at tt and 84
to 102 at ff_cold on mismatch samples 1 to 3, from `signoff sim` of the
prbs bench with the drawn pairs extracted, through a scratch configuration
on commit 07c010f that adds a sampled row). At ss_hot and ss_cold the
noise-free eye is closed by inter-symbol interference, which scales with
the swing, so no swing reaches 1e-12 there.


9 Power
-------

The lane draws 4.97 mW at tt, 1.2 V, 27 C and 8 Gb/s, from the supply
current of the PRBS run with the clocks running (extracted pairs, the
release run of section 6). The four
clock phases are driven by the bench and are not counted.

10 Changes from the 28 nm receiver
----------------------------------

The lane keeps the 28 nm design's multi-stage TIA, inverter CTLE, DC
cancellation and four quarter-rate StrongARM slicers. SG13G2's inverter is
several times slower, so the TIA's inner stages carry diode-connected
inverter loads, RF drops to 5.36 kOhm with about 6 fF of CF across it, the
DC loop integrates through an error amplifier, the CTLE drives a
diode-connected inverter, and an adaptive well bias forward biases the
pairs at the slow corners. The bandwidth reaches 1.61 to 2.51 GHz (extracted,
the release run of section 6) against the specification's 3.5 GHz. doc/changes_from_28nm.rst gives each change
with its reason.

11 Verification status
----------------------

The following were run: `signoff run` on signoff/margin_receiver.toml
(every lane bench at the four corners with the drawn pairs extracted, 20
mismatch samples of the offset and supply-rejection benches at every
corner, the PRBS run at 8 Gb/s at every corner and at 10 Gb/s at tt, the
model and model_fit benches at every corner, and both planted circuit
faults), on signoff/rx_tia_pair.toml and signoff/rx_ctle_pair.toml (DRC,
LVS, and the ac, noise and psrr benches on each drawn pair's extraction at
the four corners, and the planted layout fault), on signoff/pwell_test.toml,
the crossed corners of doc/crossed_runs.txt, the design-review runs of
doc/review_runs.txt, and the curves of `make bathtub` and `make
sensitivity`, made by one run of model/curves.py for both. On commit
07c010f, the slicer_offset bench ran with 100 samples at every corner, the
prbs bench on mismatch samples 1 to 3 at tt and ff_cold, and one operating
point of the lane at tt (sections 5, 6 and 8).

Junction areas and perimeters of every MOS come from the kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits, which compute them from w and the
finger count ng when as and ad are left at zero. An operating-point dump
showed as = 0.68 pm^2 and ps = 5.36 um for an NMOS of w = 2 um and ng = 2,
and a forward-biased body conducts in simulation (1.7 uA peak into both
wells during start-up, startup bench).

The following were not run: periodic noise of the clocked slicers, which
ngspice cannot simulate, so the noise figures are small-signal .noise with
the slicers held in precharge and the model's noise is sized from them. The
lane's top level is not drawn, so the wires between blocks stay estimates.
The unmet rows stand in signoff/pending with their best figures.
