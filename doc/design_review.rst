Design review
=============

1 Scope
-------

The plan of the lane was reviewed three times, each time by a reviewer who
had no part in it and read only the specification and the plan. The first
review (findings R1 to R8) covered the original plan. The second (S1 and S2)
covered the plan again after the first fixes. The third (V1 to V7) covered
revision 1 of the front end, after the first transistor runs had changed the
architecture (doc/plan_revision.rst). Every finding keeps a run or test that
shows it, and the runs named "make review" are recorded in
doc/review_runs.txt.

All figures below are schematic runs with estimated wire loads, from
`signoff run signoff/margin_receiver.toml` on commit 55dca75 and from
`make review`. No layout exists yet.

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
       driver, so its gain is -3.7 dB at every corner. Its boost is below
       1.4 dB, not the planned 6 to 8 dB, because the load's pole sits near
       the zero.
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
     - A static preamplifier with a 2.24 um^2 pair sits in front of a
       StrongARM whose tail is pushed about 0.4 V below ground and held
       at ground during precharge. The offset sigma is 4.3 mV at tt and
       4.2 mV at ss_cold over 20 samples. 5 mV resolves in 128 to 131 ps
       at ff_cold, 142 to 151 ps at tt, 175 to 182 ps at ss_cold and 199
       to 219 ps at ss_hot, against 150 ps. The input capacitance is 22 fF
       per input.
     - slicer_resolve at every corner, slicer_offset with 20 samples at tt
       and ss_cold
     - open
   * - R7
     - serious
     - With 50% duty, precharge and regeneration of one slicer kick the
       inputs while another samples.
     - An RC from the clock pin puts the precharge edge 56 to 62 ps from
       any other phase's sampling edge, and cascodes in the preamplifier
       keep the latch off the inputs. The decision-dependent kick in the
       slicer bench is 0.43 to 0.73 mV over the corners. An earlier slicer
       with neutralization only kicked 3.4 mV at tt in the lane.
     - slicer_resolve at every corner (kick_mv, precharge_gap_ps); make
       kickback for the lane
     - fixed in the slicer bench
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
     - Own row supply_rejection_mismatch_corners: 20 samples at each
       corner. The worst is -16.5 dB at ff_cold, and -18.1 dB at tt.
     - psrr with 20 samples at every corner
     - open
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
