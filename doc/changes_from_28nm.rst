Changes from the 28 nm receiver
===============================

The lane ports the all-inverter optical receiver of "CMOS Transceiver
Circuits for Energy Efficient Silicon Photonic Interconnects" (Yan et al.,
OFC 2022, section "Inverter-Based Optical Receiver") from 28 nm CMOS to
IHP SG13G2 at 1.2 V. The multi-stage TIA with RF2 around its middle stage,
the inverter CTLE, the DC-cancellation loop and the four quarter-rate
StrongARM slicers are kept. The changes below were needed on the way.
Their figures come from the runs of doc/review_runs.txt (make review, drawn
pairs extracted, other blocks schematic).

1 TIA loop
----------

The TIA's output stage, loaded as in the lane, gives 4.2 GHz of
gain-bandwidth at tt and 2.6 GHz at ss_hot (stage_gbw), so the amplifier
inside RF cannot carry the loop gain of the 28 nm design. The TIA output, loaded only by the output inverter and
RF, made a pole below 1 GHz. Both inner stages therefore carry a
diode-connected inverter, which sets their gains as ratios of like devices
and keeps the inner poles above the loop crossover. RF is 5.36 kOhm and the
dc loop gain 13.9 to 18.0 dB over corners (tia_loop). The drawn wiring adds 10 to 12 fF on
each inner node, so a cap_cmim of about 6 fF across RF restores the loop's
damping (phase margin 73.9 to 76.6 deg, tia_loop).

2 CTLE
------

The CTLE drives a diode-connected inverter, where the 28 nm design fed the
slicers through an RC low-pass. Both the degenerated driver and the load
carry rppd in their sources, so the gain tends to the resistor ratio and
holds at -3.4 to -3.5 dB over corners. The boost is small (0.04 to 0.35 dB,
ctle_ac), because the load's pole sits near the degeneration zero.

3 DC-cancellation loop
----------------------

The 28 nm design drove its transconductor from the low-pass alone. Here an
error amplifier integrates on a 2 pF cap_cmim between the low-pass and the
sink, which gives the loop 42 to 47 dB of dc gain while the degenerated sink
stays near 100 uS. The amplifier has an NMOS input pair, because the slicer
common mode of 0.60 to 0.72 V leaves a PMOS pair no tail headroom at
ss_cold, and a folded output, because a five-transistor stage cannot pull
the sink gate below its own tail.

4 Reference path
----------------

The slicers see main minus replica. The replica TIA and CTLE copy the main
path, the replica input carries a 25.5 fF cap_cmim for the photodiode and
bond, and a copy of the sink with its gate at vss loads it like the sink.

5 Slicers
---------

At 1.14 V and 0 C the StrongARM's input pair has little overdrive at a 0.60
V common mode. A cascoded preamplifier drives the latch, a cap_cmim pushes
the tail below ground during evaluation, and an RC in the clock buffer
delays the precharge edge away from the other phases' sampling edges.

6 Well bias
-----------

The 28 nm design needs no body bias. In SG13G2 the loaded output stage is
38% slower at ss_hot than at tt (stage_gbw), so an adaptive bias forward biases the
nwell and an isolated p-well under the TIA and CTLE pairs. A replica
inverter is compared with a constant-gm reference, and a divider clamps the
bias at 0.315 vdd. The slow corners rest at the clamp and ff_cold at zero
bias.

7 Model
-------

The lane has a real-number SystemVerilog model under Verilator, fitted at
each corner from the lane's own ac, noise, supply and slicer runs. The 28 nm
design's timing bathtub and sensitivity were measured on silicon, and here
they come from that model.
