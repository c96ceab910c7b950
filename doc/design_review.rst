Design review
=============

1 Scope
-------

The plan of the lane was reviewed five times, each time by a reviewer who
had no part in it and read only the specification and the plan. The first
review (findings R1 to R8) covered the original plan. The second (S1 and S2)
covered the plan again after the first fixes. The third (V1 to V7) covered
revision 1 of the front end, after the first transistor runs had changed the
architecture (doc/plan_revision.rst). The fourth (W1 to W5) covered
revision 3, the adaptive well bias and equalization, before it was built.
The fifth (X1 to X7) covered revision 3 as built (doc/plan_revision.rst,
section 8), and it was run after the design work, not before it. Every
finding keeps a run or test that shows it, and the runs named "make review"
are recorded in doc/review_runs.txt.

Figures of R1 to V7 are schematic runs from `signoff run
signoff/margin_receiver.toml` on commit 55dca75 and from `make review`,
unless a row names a later run. Figures of W1 to X7 name their run.

2 Findings
----------

The findings are listed in the next table. Status "open" means that the
finding still fails and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 22 8

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - fatal
     - A TIA with A0 near 30 and RF of 12 to 20 kOhm crosses too late for its
       inner poles. The first transistor cut (RF 12 kOhm, RF2 3 kOhm, no load
       on the TIA output) had -24 deg of phase margin and 17 dB of peaking.
     - Diode-connected inverter loads on the middle and output stages set
       ratio gains and high inner poles (revision 2). RF is 5.36 kOhm and the
       dc loop gain 11 to 20 dB.
     - tia_loop at every corner (64 to 73 deg), stage_gbw at tt, ss_hot and
       ff_cold
     - fixed
   * - R2
     - fatal
     - A TIA with Q near 1 peaks by 3 dB once the CTLE zero is added, and
       the slow corners bind the bandwidth.
     - Peaking is at most 1.0 dB at every corner. The bandwidth is 2.8 GHz
       at tt and 1.6 GHz at ss_cold, short of 3.5 GHz but at ff_cold.
     - ac at every corner, tia_loop
     - open
   * - R3
     - fatal
     - A degenerated inverter that drives only gates has about 20 dB of gain
       and no boost.
     - Each CTLE drives a diode-connected inverter, degenerated like the
       driver, so its gain is -3.4 to -3.5 dB at every corner. Its boost
       is 0.04 to 0.35 dB (ctle_ac, drawn pairs extracted), not the planned
       6 to 8 dB. The equalizing variants of revisions 3 and 4 did not open
       the slow corners' eye (doc/plan_revision.rst, 8.1, 8.2 and 9.1).
     - ctle_ac at every corner, including the output common mode for a
       50 mV input step
     - open (boost)
   * - R4
     - serious
     - The dummy is a cap_cmim that moves 10% with its corner while the
       photodiode does not, so supply ripple turns differential at ss and
       ff.
     - The source stays a fixed 25.5 fF in every bench. The nominal supply
       gain is -22.2 dB at ff_cold and better elsewhere. The run with the
       dummy raised by 10% at tt improves the gain from -29.6 to -36.6 dB,
       so the main input looks about 2 fF heavier than the replica, for a
       reason not yet found.
     - psrr at every corner, its dummy_gain_db figure
     - fixed (nominal)
   * - R5
     - serious
     - A PMOS-input error amplifier has no tail headroom at 0.60 to 0.72 V
       and ss_cold.
     - NMOS input pair in weak inversion with a folded output. The tail
       keeps 368 mV at ss_cold over the whole window.
     - dcoc_sweep, dc_loop, offset and startup at ss_cold
     - fixed
   * - R6
     - serious
     - A minimum-length StrongARM at ss_cold has too little current to
       resolve 5 mV in time over the common-mode window.
     - A static preamplifier with a 0.6 um^2 pair sits in front of a
       StrongARM whose tail is pushed about 0.4 V below ground and held
       at ground during precharge. In revision 4 the latch pair is
       2.4 by 0.13 um. In the README's run (schematic slicer, drawn pairs
       extracted) 5 mV resolves in 118 to 119 ps at ff_cold, 135 to
       138 ps at tt, 159 to 161 ps at ss_cold and 182 to 184 ps at
       ss_hot. A faster latch reached 144 to 147 ps at ss_hot but made
       errors at tt in the lane and was not kept
       (doc/failures/slicer-fast-latch-lane-errors.rst). The offset sigma
       is 10.6 mV at tt over 100 samples (`signoff sim` of slicer_offset
       on commit 07c010f, schematic) and the input capacitance 6.7 fF per
       input. A 2.24 um^2 pair gave 4.3 mV but 22 fF per input, which
       closed the lane's eye at tt (doc/plan_revision.rst, 8.4).
     - slicer_resolve at every corner, slicer_offset with 20 samples at tt
       and with 100 samples at every corner
     - open
   * - R7
     - serious
     - With 50% duty, precharge and regeneration of one slicer kick the
       inputs while another samples.
     - An RC from the clock pin puts the precharge edge 56 to 62 ps from
       any other phase's sampling edge, and cascodes in the preamplifier
       keep the latch off the inputs. The decision-dependent kick in the
       slicer bench is 0.07 to 0.12 mV over the corners, and 0.056 mV in
       the lane at tt with the preamplified slicer and the drawn pairs
       extracted (make kickback, doc/review_runs.txt). An earlier slicer
       with neutralization only kicked 3.4 mV at tt in the lane.
     - slicer_resolve at every corner (kick_mv, precharge_gap_ps); make
       kickback for the lane
     - fixed
   * - R8
     - serious
     - A PRBS source that does not start at 20 uA leaves the DC loop with a
       10 uA error for the whole record.
     - The source holds 20 uA from t = 0. The post script refuses a record
       whose current at t = 0 is off by more than 0.05 uA.
     - tests/test_prbs_post.py (t = 0 current at 10 and 30 uA)
     - fixed
   * - S1
     - serious
     - The start-up row passes when the DC-loop bias never starts, because
       settling was judged against the record's own final value.
     - The startup bench judges settling against the settled operating
       point and reports 1000 us when the end is still outside 6 mV. Two
       own rows hold the end error and the sink current (19 to 21 uA).
       dcoc_sweep also releases the bias from a forced zero state.
     - startup at every corner, rows startup_final_error and
       startup_sink_current
     - fixed
   * - S2
     - serious
     - Supply rejection under mismatch was run only at tt, where the dummy
       error is zero, while ss and ff add both terms.
     - The locked row now runs 20 samples at each corner. With both TIAs
       on the filtered supply of revision 3 the worst sample is -24.1 dB
       (tt, sample 4); it was -16.5 dB at ff_cold before.
     - psrr with 20 samples at every corner
     - fixed
   * - V1
     - fatal
     - Revision 1 had 0.75 GHz at ss_cold, where a single bit reaches 45% of
       its swing and the eye is closed, with no path to 3.5 GHz.
     - Revision 2 reaches 1.6 GHz at ss_cold and 2.0 GHz at ss_hot. The
       bit-error row fails at ss_hot (72 errors) and ss_cold (115 errors)
       and holds at tt and ff_cold. A PMOS well bias below vdd is one lever
       that remains.
     - ac and prbs at ss_hot and ss_cold
     - open
   * - V2
     - serious
     - Revision 1 missed 68 dBOhm at ff_cold (66.7) and ss_cold (67.4) and
       peaked by 3.4 dB at ff_cold, because loop gain and CTLE gain both
       followed gm.
     - Revision 2: diode load on the middle stage and a degenerated CTLE
       load. Transimpedance is 69.0 to 69.7 dBOhm and peaking 0.3 to 0.7 dB
       at every corner.
     - ac and tia_loop at every corner
     - fixed
   * - V3
     - serious
     - A 4 fF stand-in per slicer input understates a slicer sized for 5 mV
       of offset sigma by ten times.
     - Every lane bench carries the four real slicers. Their
       preamplifier pair, sized for the offset, loads each CTLE output
       with 22 fF per slicer.
     - ac at every corner with rx_slicer
     - fixed
   * - V4
     - serious
     - At ff_cold the small dummy and the copy's missing 0.4 fF add, and
       mismatch was not run there.
     - Mismatch runs at every corner (S2). The copy's capacitance is not
       matched yet.
     - psrr with 20 samples at ff_cold
     - open
   * - V5
     - serious
     - A StrongARM at ss_cold and 0.60 V common mode resolves 5 mV in about
       600 ps.
     - Tail boost below ground, a series precharge that the clock pin
       ends, and a preamplifier gain of 2.3 to 3.5 (R6). The slow corners
       settle 175 to 219 ps after the edge.
     - slicer_resolve at ss_cold and ss_hot
     - open
   * - V6
     - minor
     - The slicer common mode sat at 0.598 V at ss_cold.
     - The CTLE load's PMOS was raised to six times the NMOS. It is 0.605 V
       at ss_cold and 0.695 V at ff_cold.
     - offset at every corner (vcm_v)
     - fixed
   * - V7
     - minor
     - A start-up record with running clocks would take hours.
     - The clocks are held by DC sources during start-up, and the 40 us run
       takes about 2 s.
     - startup
     - fixed
   * - W1
     - serious
     - A loop that holds the ss_cold current with the nwell alone rests at
       its rail at ss_hot, and both slow corners stay near 3.2 GHz.
     - Both wells are biased, the p-well in the kit's isolbox. The loop
       holds a replica inverter against a constant-gm reference and
       regulates at tt near 0.15 V. The slow corners rest at the clamp,
       0.355 V, and ff_cold at zero. The bandwidth on the schematic is
       2.78 GHz at tt, 2.32 at ss_hot, 2.05 at ss_cold and 3.40 at ff_cold
       (ac with --schematic).
     - well_bias and ac at every corner
     - open (bandwidth)
   * - W2
     - serious
     - A 1/2 um replica gives 49 mV of well-bias sigma, and a loop at its
       range limit saturates on any supply droop.
     - A 6 um replica in four separate instances. The well bias at tt has a
       sigma of 25 mV over 20 samples (0.107 to 0.202 V), and the loop's
       phase margin stays between 52.9 and 63.0 deg over those samples.
     - well_bias and well_loop with 20 samples at tt
     - fixed
   * - W3
     - serious
     - During the supply ramp the loop saturates, and only its output limit
       holds the wells, at up to 0.8 V of forward bias.
     - The drivers can only short resistor dividers, so no state of the
       loop biases a well by more than 0.315 vdd. The wells are held at
       their rails until the supply and the reference are good and then
       released at about 0.25 V/us. The peak forward bias during start-up
       is 0.356 V and the peak well current 0.75 uA, and the well bias
       settles 1.0 to 1.4 us before the slicer input.
     - startup at every corner, rows startup_well_bias_peak,
       startup_well_current_peak and startup_well_first
     - fixed
   * - W4
     - serious
     - Slicers in a p-well at +0.4 V lose their tail boost.
     - Every slicer NMOS is on the substrate at vss and every PMOS in an
       nwell at vdd.
     - slicer_resolve at every corner
     - fixed
   * - W5
     - serious
     - Magic gives an isolated p-well its own net but no isolbox device and
       almost no well capacitance.
     - The p-well test cell passes DRC and LVS with its body on its own net
       (signoff/pwell_test.toml), and its extraction holds 1 fF against the
       isolbox model's 30 fF. The drawn pairs keep the isolbox out, and
       rx_lane.spice adds the kit's isolbox and deep-nwell devices, sized
       from the drawn wells.
     - signoff run of signoff/pwell_test.toml, rx_tia_pair.toml and
       rx_ctle_pair.toml (DRC and LVS)
     - fixed
   * - X1
     - fatal
     - The slicer's static preamplifier adds a pole after vp and vn, where
       the bandwidth and eye are measured. With its 60 ps delay, a
       second-order fit of the front end loses 9 to 11 mV of worst-case
       eye at ss_cold and closes it.
     - The latch pair at 0.13 um raised the pole from 2.6 to 2.9 GHz to
       3.5 to 4.5 GHz (doc/plan_revision.rst, 9.2). The bit errors are
       counted at the slicer outputs, so they include the pole, and the
       PRBS runs still make errors at ss_hot and ss_cold
       (signoff/pending). The model must carry the pole.
     - prbs at every corner; the model's fit
     - open
   * - X2
     - serious
     - At ss_cold and a 0.60 V common mode the preamplifier's gain falls
       below 2, and the latch does not resolve 5 mV in time.
     - With the latch pair of revision 4 the slicer resolves 5 mV at
       ss_cold and 0.60 V in 159 ps (the README's run), where it gave no
       decision before, but
       not within 150 ps. The preamplifier's gain there is still below 2.
     - slicer_resolve at ss_cold
     - open
   * - X3
     - serious
     - The slicer offset sigma of 10.6 mV at tt is large against eyes of
       14 mV at tt and a few millivolts at the slow corners, and no
       binding row sees it.
     - Not fixed. The slicer_offset row reports 7.86 mV at tt over its 20
       samples; 100 samples of the same bench give 10.6 mV at tt and 10.2
       to 11.6 mV over the corners (`signoff sim` on commit 07c010f,
       schematic). The
       model's curves (doc/bathtub.txt, doc/sensitivity.txt) draw offsets
       from the 20-sample sigma, so their cost is optimistic: at tt and 20
       uApp the slicer drawn 1.3 sigma low misses one bit in eight, and
       1e-12 needs 40.1 uApp against 12.3 uApp with noise alone. On
       transistors with mismatch samples 1 to 3 the untrimmed lane makes
       48 to 94 errors in 490 bits at tt and 84 to 102 at ff_cold (drawn
       pairs extracted, datasheet section 8).
     - slicer_offset with 20 samples, and with 100 at every corner; make
       bathtub and make sensitivity; prbs on mismatch samples 1 to 3 at
       tt and ff_cold
     - open
   * - X4
     - serious
     - The analysis of section 8.2 did not show the bandwidth row out of
       reach: a self-biased 6/12 um inverter at ss_cold with both wells at
       0.40 V reaches about 6.9 GHz into the CTLE load, so the degenerated
       driver was a bias choice.
     - Section 8.5 of doc/plan_revision.rst analyses the TIA loop. The
       bandwidth is 2.2 times the loop's crossover at every corner, and
       3.5 GHz needs a crossover 1.7 times faster at ss_cold than the
       inverters give with both wells at the clamp. The input node holds
       most of the delay. Loop-gain runs stand in for the .pz run named
       here, which was not made.
     - tia_loop and ac at every corner (make review); node loading and
       well-bias runs on the schematic (scratch decks)
     - fixed
   * - X5
     - minor
     - The clamp follows vdd and rests at 0.355 V at 1.14 V, and the
       replica runs on vdd while the TIAs run on the filtered vddt.
     - Not fixed. A clamp that does not follow vdd and a replica on vddt
       are the remedies named.
     - well_bias at every corner
     - open
   * - X6
     - minor
     - The TIA is no longer damped to Q of 0.6, and the drawn wiring takes
       the rest of the peaking margin.
     - A feedback capacitor of about 6 fF across each RF (revision 4)
       gives the loop 74 to 77 deg of margin with both pairs extracted
       (tia_loop in the README's run),
       and no peaking at any corner.
     - ac in rx_tia_pair.toml and rx_ctle_pair.toml at every corner, ac and
       tia_loop in margin_receiver.toml
     - fixed
   * - X7
     - minor
     - A probe slicer inside the PRBS run would add its current to the
       lane's power.
     - The probe slicer draws from the supply ahead of the lane's ammeter,
       so the power row excludes it.
     - prbs (power_mw)
     - fixed
