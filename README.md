# margin-receiver

margin-receiver is an 8 Gb/s NRZ optical receiver lane for IHP SG13G2 at
1.2 V, for the electronic die of a co-packaged silicon-photonic WDM link. A
20 fF waveguide photodiode, joined through a 5.5 fF hybrid bond, drives a
multi-stage inverter TIA (three inverters inside RF, RF2 around the middle
one). An inverter CTLE follows. An adaptive well bias forward biases the
wells of the TIA and CTLE pairs at the slow corners. A replica TIA and CTLE
give the reference, so the four StrongARM slicers see main minus replica
and supply ripple arrives as common mode. A DC-cancellation loop sinks the mean photocurrent at the
main TIA input. The slicers sample on four 2 GHz phases and deliver
quarter-rate decisions.

```
   pd ──► main TIA ─────────► main CTLE ───────┬── vp ──►┐
    │     (3 inverters, RF, RF2)                │         ├─ rx_slicer x4 ──► d0..d3
    │     replica TIA ──────► replica CTLE ─────┼── vn ──►┘       ▲ clk0..clk3
    │       25.5 fF cap_cmim dummy, sink copy   │
    └── sink ◄── degenerated NMOS ◄── integrator ◄── rhigh/cap_cmim low-pass ◄── vp, vn
                                     (rx_dcoc)
```

## 1 Results

The first table is spec/table.md of `signoff run
signoff/margin_receiver.toml --release` on commit 69a6143. Every lane bench
simulates the drawn TIA and CTLE pairs from their C-only extraction and the
other blocks as schematics with the estimated wire loads of
spice/rx_lane.spice. The tool's table labels each row of this configuration
"on the schematic", although the run's netlists folder holds the two
extracted pairs, and the two model rows come from the real-number model and
its bench. Noise is small-signal .noise only.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz, photodiode to slicer input | at least 68 | 69.00 | dBohm | ff_cold | met, pairs extracted |
| -3 dB bandwidth with the 25.5 fF source | at least 3.5 | 1.61 | GHz | ss_cold | missed, pairs extracted (2.09 at tt, 2.51 at ff_cold) |
| Peaking above the 100 MHz transimpedance | at most 1.5 | 0 | dB | every corner | met, pairs extracted |
| Input-referred noise, 1 MHz to 8 GHz | at most 0.6 | 0.244 | uA | ff_cold | met, pairs extracted |
| Input-referred noise, stretch | at most 0.4 | 0.244 | uA | ff_cold | met, pairs extracted (stretch) |
| Supply-to-differential gain, 1 MHz to 2 GHz | at most -20 | -38.0 | dB | ff_cold | met, pairs extracted |
| Supply-to-differential gain, worst of 20 samples at each corner | at most -20 | -28.3 | dB | ss_cold sample 12 | met, pairs extracted |
| Differential offset at the slicer input, worst of 20 samples at each corner | at most 6 | 3.82 | mV | ss_hot sample 9 | met, pairs extracted |
| Slicer input offset, sigma of 20 samples | reported | 7.86 | mV | tt | measured on the schematic (stretch); 10.6 mV over 100 samples of the same bench at tt, 10.2 to 11.6 over the corners (`signoff sim ... slicer_offset --corner C --samples 100` on commit 07c010f) |
| Phase margin of the TIA loop | at least 45 | 73.9 | deg | ss_cold | met, pairs extracted |
| Phase margin of the DC-cancellation loop | at least 45 | 74.5 | deg | ff_cold | met, pairs extracted |
| Low-frequency corner of the DC-cancellation loop | at most 1 | 0.30 | MHz | ff_cold | met, pairs extracted |
| Start-up from a 1 us supply ramp | at most 20 | 4.65 | us | ss_cold | met, pairs extracted |
| Bit errors, PRBS7 at 8 Gb/s, typical corner | at most 0 | 0 |  | tt | met, pairs extracted |
| Bit errors, PRBS7 at 8 Gb/s, every corner | at most 0 | 125 |  | ss_hot | missed, pairs extracted (0 at tt and ff_cold, 115 at ss_cold) |
| Supply power at 8 Gb/s | at most 24 | 4.97 | mW | tt | met, pairs extracted |
| Bit errors, PRBS7 at 10 Gb/s, typical corner | at most 0 | 68 |  | tt | missed, pairs extracted (stretch) |
| Vertical eye at the slicer input, model against transistors | at most 15 | 1530 | % | ss_hot | missed, model against pairs extracted (9.3 at tt, 16.0 at ff_cold, 25.2 at ss_cold) |
| Sink current at the end of start-up (own row) | 19 to 21 | 19.87 | uA | ss_hot | met, pairs extracted |
| Slicer input at the end of start-up (own row) | at most 6 | 0.000001 | mV | tt | met, pairs extracted |
| Forward bias of the wells (own rows) | 0 to 0.4 | 0.356 | V | ss_cold | met, pairs extracted |
| Well-bias current (own row) | at most 500 | 177 | uA | ff_cold | met, pairs extracted |
| Well-bias loop phase margin, tt (own row) | at least 45 | 57.5 | deg | tt | met, pairs extracted |
| Peak forward bias and well current in start-up (own rows) | 0.4 V, 10 uA | 0.356, 1.71 | V, uA | ss_cold | met, pairs extracted |
| Horizontal eye around the sampling instant (own row) | at least 50 | 0 | ps | ss_hot | missed, pairs extracted (93 at tt, 113 at ff_cold) |
| Slicer resolve time, 5 mV (own rows) | at most 150 | 184 | ps | ss_hot | missed on the schematic (135 to 138 at tt, 159 to 161 at ss_cold) |
| Slicer kick (own row) | at most 2 | 0.12 | mV | ff_cold | met on the schematic |
| CTLE boost (own row) | at least 6 | 0.04 | dB | ss_cold | missed, pairs extracted (0.24 at tt, 0.35 at ff_cold) |
| Unity-gain frequency of the model's DC loop (own row) | at most 1 | 0.38 | MHz | ff_cold | met, model fitted to pairs extracted |

The drawn TIA and CTLE pairs are also judged one at a time, each from its
C-only extraction with the other blocks as schematics, by `signoff run` of
signoff/rx_tia_pair.toml and signoff/rx_ctle_pair.toml with --release on
commit 69a6143. Both pass DRC and LVS. Their rows are in the next table.

| Configuration and row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| rx_tia_pair, supply rejection (locked) | at most -20 dB | -37.8 dB | ff_cold | met, extracted |
| rx_tia_pair, transimpedance | at least 68 dBohm | 69.00 dBohm | ff_cold | met, extracted |
| rx_tia_pair, bandwidth | at least 3.5 GHz | 1.78 GHz | ss_cold | missed, extracted (2.81 at ff_cold) |
| rx_tia_pair, peaking | at most 1.5 dB | 0.05 dB | ss_cold | met, extracted |
| rx_tia_pair, noise | at most 0.6 uA | 0.270 uA | ff_cold | met, extracted |
| rx_ctle_pair, bandwidth (locked) | at least 3.5 GHz | 1.48 GHz | ss_cold | missed, extracted (2.27 at ff_cold) |
| rx_ctle_pair, transimpedance | at least 68 dBohm | 69.00 dBohm | ff_cold | met, extracted |
| rx_ctle_pair, peaking | at most 1.5 dB | 0 dB | every corner | met, extracted |
| rx_ctle_pair, noise | at most 0.6 uA | 0.241 uA | ff_cold | met, extracted |
| rx_ctle_pair, supply rejection | at most -20 dB | -36.1 dB | ff_cold | met, extracted |

A feedback capacitor of about 6 fF across each RF gives the TIA loop back
the damping that the drawn wiring took, so the lane on its extracted pairs
makes no error at tt and ff_cold. The PRBS run at tt opens an eye of
14.0 mV at the slicer input (best phase) and 93 ps around the slicers' own
sampling instant, and makes no error in 490 compared bits (doc/eye_tt.png).
The slow corners still make errors, and the bandwidth row is held by the
inverters' speed at ss_cold (doc/plan_revision.rst, sections 8.5 and 9).
Every unmet row stands in signoff/pending with its best figure and its
reason.

The real-number model (model/, datasheet section 7) agrees with the
transistors' eye within 9.3% at tt and misses the 15% bound at ff_cold
(16.0%) and at the slow corners, where the lane's eye is nearly or wholly
closed. Its PRBS15 curves (model, one run of model/curves.py on commit
78fc910: doc/bathtub.txt, doc/sensitivity.txt, datasheet section 8) give a
timing margin at 1e-12 of 52.3 ps at tt and 86.6 ps at ff_cold with noise
alone, and a sensitivity of 12.3 uApp (-19.1 dBm OMA at 1 A/W) at tt. With
the slicer offsets drawn from the sigma of 20 mismatch samples (7.6 to 8.7
mV), one slicer misses one bit in eight at 20 uApp, and 1e-12 needs 40.1
uApp at tt. Both figures are optimistic, because the sigma over 100
samples of the same bench is larger (results table).

Both planted circuit faults fail their rows in every run: the replica
without its dummy fails supply rejection, and the integrator capacitor
typed ten times too small fails the model's loop cutoff. The planted layout
fault of the TIA pair fails its configuration's row.

### Release runs

`signoff run --release` was run once on each configuration on commit
69a6143. A release allows no pending row, so every configuration with an
unmet row fails.

| Configuration | Verdict | What holds it back |
|---|---|---|
| signoff/margin_receiver.toml | SIGNOFF FAIL | spec: bandwidth, bit_errors, model_agreement, ctle_boost, eye_width, slicer_resolve_cm060, slicer_resolve_cm072 (24 of 31 rows met); lock and faults passed |
| signoff/rx_tia_pair.toml | SIGNOFF FAIL | spec: bandwidth (5 of 6 rows met); DRC, LVS, lock and the layout fault passed |
| signoff/rx_ctle_pair.toml | SIGNOFF FAIL | spec: bandwidth (5 of 6 rows met); DRC, LVS and lock passed |
| signoff/pwell_test.toml | SIGNOFF PASS | nothing |

## 2 Tools

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 | device models (PSP, r3_cmc) |
| Python 3 with numpy, scipy, matplotlib and pytest | measurements, plots and their tests, pinned in requirements.txt |
| Verilator 5 and g++ | builds the real-number lane model (model/) into build/model/Vrx_lane_tb |
| KLayout 0.30 with the kit's PCells (SG13_dev) | draws the TIA and CTLE pairs and the p-well test cell, and their PNG snapshots |
| GNU make, patch, rsync | the targets below, planted faults, the copy of the locked limits |

signoff judges every row of the specification from the benches in bench/.
The project writes no runner or judge of its own for those checks.

## 3 Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make prbs` | installs the Python packages, runs the PRBS7 lane transient at tt, prints errors, eye and power, and writes doc/eye_tt.png |
| `make test` | installs the Python packages, runs the tests in tests/, draws the layouts, then `signoff run` on every configuration in signoff/, and prints the pending list |

Other targets are `make layouts` (build/gds/ from layout/), `make
snapshots` (doc/layout_rx_tia_pair.png and doc/layout_rx_ctle_pair.png),
`make pwell` (the p-well test cell through DRC and LVS), `make plots`
(doc/ac_corners.png), `make review` (the design-review runs, recorded in
doc/review_runs.txt), `make crossed` (each block's shortest bench at
corners that cross the locked ones, recorded in doc/crossed_runs.txt),
`make kickback` (the slicer kickback at tt), `make sources` (regenerates
the PRBS and probe source files from measure/prbs_source.py), `make model`
(the Verilator build of the lane model), and `make bathtub` and `make
sensitivity` (the model's PRBS15 curves at every corner, recorded in
doc/bathtub.txt and doc/sensitivity.txt with their plots, about 20 minutes
each; `python3 model/curves.py bathtub sensitivity` makes both from one set
of block runs). A single bench at a single corner runs with
`signoff sim signoff/margin_receiver.toml BENCH --corner tt`.

## 4 Repository

| Folder | Holds |
|---|---|
| spice/ | one leaf block a file, and rx_lane.spice, the top level with wire loads |
| layout/ | the klayout.db scripts of the drawn pairs and the p-well test cell, and the snapshot script |
| bench/ | ngspice decks and the include files they share |
| measure/ | PRBS source generator, PRBS post measurement, kickback analysis, model fit, statistical eye, plots |
| model/ | real-number SystemVerilog lane model and testbench, Verilator harness, model bench and curve driver |
| signoff/ | configurations (lane models, drawn TIA pair, drawn CTLE pair, p-well test cell), copied locked limits, pending list |
| review/ | the crossed corners, a configuration outside CI |
| tests/ | pytest tests, cases/ for own inputs, faults/ for planted fault patches |
| doc/ | datasheet, design review, plan revision, design-failure notes, plots |

The locked limits in signoff/*.limits.toml are a copy of the project's lock
and are never edited here.
