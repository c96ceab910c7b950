Front-end plan, revision 1
==========================

This revision changes the plan of the receiver lane's front end and DC
loop after the first transistor runs. Everything not named here stands as in
the architecture document (margin-receiver architecture, sections 1 to 9).
All figures are schematic runs of the lane bench with estimated wire loads
(ngspice 45, IHP SG13G2 models), unless marked as hand estimates.

1 Why the plan changed
----------------------

A self-biased inverter in SG13G2 at L = 0.13 um (Wp = 2 Wn) gives the
figures in the next table. They were read from the operating point of one
inverter with input and output shorted through 10 MOhm.

=========  =========  ===========  ==========  ===========  =========
Corner     Id/Wn      gm/Wn        Cgg/Wn      gm/(2 pi C)  Trip
=========  =========  ===========  ==========  ===========  =========
tt         22 uA/um   0.43 mS/um   4.0 fF/um   17.2 GHz     0.617 V
ss_hot     10.8 uA/um 0.25 mS/um   3.7 fF/um   10.8 GHz     0.582 V
ss_cold    5.4 uA/um  0.18 mS/um   3.7 fF/um   7.8 GHz      0.579 V
ff_cold    46 uA/um   0.71 mS/um   4.2 fF/um   26.6 GHz     0.651 V
=========  =========  ===========  ==========  ===========  =========

Cgg here includes both overlap capacitances but no Miller multiplication and
no junction capacitance. The intrinsic gain gm/gds is 17 to 19 at every
corner.

The plan's third inner pole, at the TIA output, is set by the output
stage's own output resistance in parallel with RF. With ro3 near 17/gm3 and
RF near 13 kOhm, that node sits near 0.5 to 1 GHz for any stage size,
because gm3/C_out is bounded by the inverter's own gm/C. The plan's first
cut (RF 12 kOhm, RF2 3 kOhm, A0 about 47) had a loop crossover of 2.2 GHz
with -24 deg of phase margin and 17 dB of peaking at tt.

2 TIA
-----

Each TIA (main and replica) now has four inverters. Three sit inside RF as
before, RF2 stays around the middle one, and a fourth, diode-connected
inverter loads the TIA output. The load sets the output stage's gain to
gm3/gmd, a ratio of like devices, and puts the output pole at gmd/C_out,
above 5 GHz at tt. The load is outside RF and carries no signal current of
its own.

=====================  ======================  =========================
Quantity               Plan                    Revision 1, tt
=====================  ======================  =========================
RF                     11 to 15 kOhm           5.2 kOhm (rppd)
RF2                    not set                 1.63 kOhm (rppd)
Input inverter         near 25.5 fF gate       Wn 8 um, Wp 16 um
Middle inverter                                Wn 5 um, Wp 10 um
Output inverter                                Wn 4 um, Wp 8 um
Output load            none                    diode inverter, Wn 3.2 um
A0 (dc loop gain)      8 to 12                 4.1 (12.1 dB)
Loop crossover         3 GHz                   1.36 GHz
Loop phase margin      70 deg                  72 deg
=====================  ======================  =========================

All devices are at L = 0.13 um.

3 CTLE
------

The CTLE keeps its form (degenerated inverter into a diode-connected
inverter load), but its gain at 100 MHz is near 0 dB instead of -9 to -6 dB,
because RF fell by 2.5 times and the transimpedance must still reach 68
dBOhm. The load is a weak NMOS (1.2 um) with a strong PMOS (4.8 um), which
lifts the load's trip point and with it the slicer common mode. The
degeneration is 1.35 kOhm rppd with 65 fF cap_cmim on each source, a zero
near 1.8 GHz.

4 DC loop
---------

The error amplifier keeps the NMOS input pair (W/L 16/2 um, weak
inversion) with its tail to vss, but its output is no longer a plain
five-transistor stage. The pair drives two PMOS diode mirrors, one mirrored
straight to the output and one folded through a cascoded NMOS mirror, so
that the output can swing below the tail node and the gain reaches 57 dB.
The tail is 0.6 to 0.8 uA from a weak-inversion beta-multiplier reference
(4:1 NMOS pair, 93 kOhm rppd) with a start-up path. The sense low-pass is
65 kOhm rhigh into 1 pF cap_cmim (pole 1.4 to 2.9 MHz), the integrating
capacitor 2 pF. The sink is an NMOS of W/L 4/0.5 um over 5 kOhm rppd, about
100 uS at 20 uA. Its copy, gate at vss, has 0.4 fF less drain capacitance
than the conducting sink.

5 Results of revision 1
-----------------------

The next table holds the lane benches of this revision (bench/*.sp), run
in plain ngspice outside signoff with the same models, a stand-in slicer of
4 fF on each input and no mismatch. They are schematic runs.

==========================  =======  =======  ========  ========
Figure                      tt       ss_hot   ss_cold   ff_cold
==========================  =======  =======  ========  ========
Transimpedance, dBOhm       68.9     69.8     67.4      66.7
Bandwidth, GHz              3.21     1.40     0.75      5.49
Peaking, dB                 0.97     0.0      0.0       3.42
TIA loop gain at dc, dB     12.1     6.4      0.9       16.5
TIA loop crossover, GHz     1.36     0.57     0.14      2.46
TIA loop phase margin, deg  72       99       149       56
Noise, uA rms               0.38     0.33     0.36      0.54
Supply gain, dB             -29.3    -39.2    -40.3     -22.7
DC loop crossover, MHz      0.25     0.19     0.15      0.29
DC loop phase margin, deg   77       79       80        78
DC loop corner, MHz         0.20     0.15     0.12      0.24
Offset, mV (no mismatch)    0.30     0.44     0.39      0.22
Slicer common mode, V       0.651    0.611    0.598     0.693
Start-up settling, us       3.2      4.1      5.2       2.6
==========================  =======  =======  ========  ========

The bandwidth row (3.5 GHz at every corner) is not reached at tt, and is
far from reach at the slow corners, where the inverter's gm falls by 2.4
to 4 times and the TIA loop gain collapses, because the middle stage's gain
gm2·RF2 and the first stage's transconductance both follow gm. A hand
estimate for a second-order TIA at ss_cold with RF of 2.5 kOhm, C_T of 50
fF and a Butterworth response at 3.5 GHz asks for an amplifier gain-bandwidth
of 9.6 GHz, above the 7.8 GHz of one unloaded inverter at that corner.
The fast corner peaks by 3.4 dB because the same gm rises by 1.6 times.

6 Open points of revision 1
---------------------------

- The slicer (StrongARM, clock buffer, SR latch) is still being designed.
- Supply rejection at ff_cold is 2.7 dB from its limit before mismatch.
- The slicer common mode falls 2 mV below the 0.60 V window at ss_cold.

7 Revision 2
------------

The review of revision 1 showed that the loop gain and the CTLE gain both
followed the inverter gm over corners. The TIA loop gain moved from 0.9 to
16.5 dB, because the input stage's transconductance and the middle stage's
gain gm2·RF2 both track gm, and the CTLE gain fell at ff_cold, because its
degenerated Gm saturates near 1/Rs while the load's gm keeps rising. Two
changes follow.

- The middle TIA stage carries a diode-connected inverter as well, beside
  RF2, so its gain is near gm2/gmd at every corner. RF2 rises to 3.85 kOhm
  and still sets the input impedance at m1.
- The CTLE load is degenerated like the driver (1.15 kOhm rppd in each
  source), so the CTLE gain tends to the ratio of the two rppd resistors.

The sizes were then set again for the best bandwidth at tt that keeps the
transimpedance at 69 dBOhm, the peaking below 1 dB and the slicer common
mode inside its window at tt, ss_cold and ff_cold. The next table was run
as the one of section 5, with the stand-in slicer. The figures with the
final slicer are those of the README.

==========================  =======  =======  ========  ========
Figure                      tt       ss_hot   ss_cold   ff_cold
==========================  =======  =======  ========  ========
Transimpedance, dBOhm       69.5     69.7     69.0      69.0
Bandwidth, GHz              2.68     1.87     1.49      3.55
Peaking, dB                 0.65     0.43     0.24      0.52
TIA loop gain at dc, dB     17.1     13.8     11.4      19.7
TIA loop phase margin, deg  64       68       73        64
Noise, uA rms               0.30     0.28     0.25      0.32
Supply gain, dB             -29.2    -39.2    -39.9     -22.4
Slicer common mode, V       0.656    0.618    0.605     0.695
==========================  =======  =======  ========  ========

The transimpedance and peaking rows now hold at every corner with stand-in
slicer loads, at the cost of 0.5 GHz of bandwidth at tt. The bandwidth row
is still missed at every corner.

8 Revision 3: well bias and equalization
----------------------------------------

Revision 3 is the third recorded attempt on the bandwidth row. It adds the
adaptive well bias of rx_well_bias (both wells of the TIA and CTLE pairs,
forward biased by about 0.15 V at tt, 0.355 V at the slow corners and 0 V at
ff_cold), and it tried to make the CTLE equalize for real.

8.1 Sweeps behind the attempt
.............................

The sweeps below were run in ngspice on the front end alone (TIA pair, CTLE
pair, the four real slicers held in precharge, an ideal 20 uA sink in place
of the DC loop, 25.5 fF source, estimated wire loads), with both wells held
by ideal sources at the bias named in each line. They are schematic runs
made outside the repository, so they are given as design figures and not as
sign-off figures. The TIA is revision 2 unless a line says otherwise.

The first table holds the revision-2 front end with the wells forward
biased at 0.40 V at tt and the slow corners and 0 V at ff_cold.

==============================  =======  =======  ========  ========
Figure                          tt       ss_hot   ss_cold   ff_cold
==============================  =======  =======  ========  ========
Bandwidth, GHz                  3.53     2.69     2.43      3.77
Peaking, dB                     1.27     1.37     1.46      0.78
Bandwidth of the TIA alone, GHz 3.42     2.71     2.49      3.63
Peaking of the TIA alone, dB    0.57     1.00     1.35      0.33
Transimpedance, dBOhm           70.3     70.7     70.5      69.2
==============================  =======  =======  ========  ========

The CTLE variants tried are listed in the next table, with the figures at
ss_cold (wells at 0.40 V). Boost is the CTLE's own peak over its gain at
100 MHz.

=============================================  =======  =======  ======  =========
CTLE variant                                   BW, GHz  Peak, dB  Zt, dB  Boost, dB
=============================================  =======  =======  ======  =========
Revision 2 (degenerated diode-inverter load)   2.43     1.46     70.5    0.2
Diode-inverter load, not degenerated           2.59     1.99     68.5    2.1
Resistive divider load, 6 um driver, 0.7 kOhm  2.58     2.07     65.5    2.6
RF 8 kOhm, 6.3 um driver, 0.4 kOhm load        2.26     1.55     67.7    3.7
RF 7.5 kOhm, 6 um driver, 2 kOhm, diode load   2.26     2.16     72.5    2.5
=============================================  =======  =======  ======  =========

Nelder-Mead searches over 12 to 14 sizes of both pairs (RF, RF2, every
inverter width, the CTLE driver, degeneration, load and its kind), bounded
by at most 1.2 to 1.25 dB of peaking at the corners run, 69 to 73 dBOhm and
the slicer common-mode window, found no point above 2.37 GHz at ss_cold.
Each search ran 30 to 80 evaluations and was stopped before it converged,
so they show the trend and not an optimum. With a resistive CTLE load the
best point reached 1.98 GHz at ss_cold.

8.2 Why equalization did not pay in these runs
..............................................

A degenerated CTLE gives its boost 1 + gm·Rs only between its zero and the
degeneration pole, and only while its load pole lies above both. In the
runs above the driver sat near weak inversion at ss_cold (0.68 mS for a
6.3 um NMOS at 44 uA, with 0.96 kOhm in its source), and a 6 dB boost with
the load pole at twice the degeneration pole left the CTLE near -8 dB at
100 MHz, so the TIA had to give 77 dBOhm, where it reached only 1.8 GHz.
A pulse response of the final front end at ss_cold (ideal wells at
0.35 V) has its main cursor at 20.4 mV for a 10 uA bit, a pre-cursor of
6.4 mV, a first post-cursor of 9.9 mV and an undershoot of 3.0 mV three
bits later. A stronger zero (104 to 200 fF, 0.76 to 1.2 kOhm) raised the
peaking to 2.2 to 3.7 dB and the undershoot with it, and left the
peak-distortion eye between -9.7 and -1.5 mV, against -4.0 mV without it.

This is not a proof that the row is out of reach. The review of this
revision (finding X4 in doc/design_review.rst) showed that a self-biased
6/12 um inverter at ss_cold with both wells at 0.40 V runs at 94 uA and
reaches about 6.9 GHz into the CTLE's load, so the degenerated driver of
these runs was a bias choice and not a limit of the process. A pole-zero
analysis that names the limiting pole and its node has not been done.

8.3 Result
..........

Revision 3 keeps the revision-2 CTLE and TIA sizes, with RF2 lowered to
3.6 kOhm so that peaking at ss_cold stays near 1.1 dB, and it puts both TIAs
on a 10 Ohm / 25 pF filtered supply, which took supply rejection under
mismatch from -16.7 to about -25 dB at ff_cold. The filter costs about
0.15 GHz at tt. The CTLE was then doubled in size and RF2 lowered to
3.2 kOhm, once the preamplified slicer had raised the load on each CTLE
output to about 28 fF (8.4). The sign-off figures of this revision are those of the
README and the datasheet. The bandwidth row stays missed at tt and the slow
corners after three recorded attempts; bit errors at every corner remain
binding, so the eye must stay open at the slower bandwidth.

8.4 Changes from the plan of revision 3
.......................................

The lane as built differs from the architecture's revision 3 (sections 10.2
and 10.3) in the points below.

- The CTLE keeps the degenerated diode-inverter load of revision 2 and does
  not reach the planned 6 dB of boost, for the reason of 8.2. Its devices
  and resistors were scaled by two (driver 5.8 um NMOS over 0.76 kOhm and
  104 fF, load 5.2 um NMOS over 0.58 kOhm), so that its output pole stays
  near 7.5 GHz at tt with four slicers of 7 fF on each output.
- Both TIAs run from one filtered supply, vddt, through 10 Ohm of rppd with
  25 pF of NMOS gate capacitance to vss. This is the reserve named for
  finding R4. The TIA outputs carry the supply ripple in common at nearly
  0 dB at 2 GHz, and mismatch of main and replica turned that into -16.7 dB
  of differential gain at ff_cold.
- Each slicer has a static preamplifier (NMOS pair 2.4 by 0.25 um with
  cascodes and 3.6 kOhm rppd loads, gain 2.3 to 3.5) in front of the
  StrongARM. It isolates the kick and speeds the latch. Its pair gives about
  7 fF on each input and about 7.5 mV of offset sigma; the planned 5 mV
  would need 22 fF on each input, which closed the lane's eye at tt.
- The well-bias clamp is a fixed fraction of the supply, 0.315 vdd, so the
  slow corners rest at about 0.355 V rather than 0.4 V. The loop regulates
  at tt near 0.15 V.
- Each PRBS run carries a fifth, probe slicer whose input steps across zero
  at a different offset from its clock edge in every cycle. The run finds
  the slicer's sampling instant from it, and the horizontal eye is measured
  around that instant. The preamplifier places the instant about 60 ps
  ahead of the clock edge, so the clock delay of the PRBS benches was moved
  by that amount. The probe slicer draws from the supply ahead of the
  lane's ammeter, so the lane's power excludes it.
- The TIA is no longer damped to Q of 0.6 or less. The front end peaks by
  up to about 1 dB at the slow corners on the schematic, which is Q near
  0.95 for a second-order response, and the drawn wiring adds to it.

8.5 Limit of the TIA loop
.........................

The loop gain of the main TIA (tia_loop, Tian's injection at the far end of
RF) and the lane's bandwidth (ac) were run by `signoff sim` on the schematic
of commit 389ecc0 at the four corners. The closed-loop bandwidth is 2.2 times the loop's crossover
at every corner, because the loop's margin is nearly the same everywhere.

=======  =============  ==========  ============  =========
Corner   Loop gain, dc  Crossover   Phase margin  Bandwidth
=======  =============  ==========  ============  =========
tt       16.4 dB        1.27 GHz    66.3 deg      2.78 GHz
ss_hot   15.2 dB        1.06 GHz    66.5 deg      2.32 GHz
ss_cold  13.9 dB        0.93 GHz    67.4 deg      2.05 GHz
ff_cold  18.0 dB        1.56 GHz    66.6 deg      3.40 GHz
=======  =============  ==========  ============  =========

At the same damping, 3.5 GHz needs a crossover near 1.6 GHz, which only the
fast devices at 0 C reach. At ss_cold the crossover must rise by 1.7 times
at a dc loop gain of only 5. The inner stages give that gain at ratios of
like devices, so their poles and the gain move together, and the input node
carries most of the delay. With 5 fF added to one node at a time at
ss_cold, the bandwidth fell by 72 MHz at the TIA input, 15 MHz at m1,
14 MHz at the TIA output, 2 MHz at m2 and 36 MHz with 5 fF on each CTLE
output. For a second-order response the first figure puts about 71 fF on
the input node, of which 27 fF are photodiode, bond and wire and the rest
the input inverter's gate and Miller capacitance. A smaller input inverter
takes loop gain in proportion and gains nothing. Forward well bias beyond
the limit of 0.4 V was tried as a bound, with ideal well sources: 0.40 V
gave 2.15 GHz and 0.45 V 2.26 GHz at ss_cold. These node and well runs were
made with scratch decks outside the repository on the schematic, so they
are design figures.

The row is therefore held by the speed of the inverters at ss_cold, as
section 10.1 of the plan expected: the three-stage amplifier would have to
run 1.7 times faster at its slow corner than it does with both wells forward
biased to the clamp. No sizing of this topology found in revisions 1 to 3
comes near that, and the row stays missed with its best figure.

9 Revision 4: the drawn pairs in the lane
-----------------------------------------

Revision 4 puts the drawn TIA and CTLE pairs into every lane bench, from
their C-only extraction, and it is the fourth recorded attempt on the
bandwidth and bit-error rows.

9.1 Wiring and the TIA loop
...........................

With both pairs drawn, the tt PRBS run of revision 3 made 29 errors
(doc/failures/lane-drawn-pairs-eye.rst). The extraction puts 10 to 12 fF on
each TIA inner node and 10.8 fF on each CTLE output. Pulse responses of the
lane at tt with these loads lumped onto the schematic, taken off one node
at a time, showed that m1, m2 and the TIA outputs each cost 4 to 5 mV of
worst-case eye, while the CTLE outputs and the CTLE's inner nodes cost about
1 mV. The wiring lowers the loop's inner poles, and the loop rang.

The loop now has a feedback capacitor CF across each RF, a cap_cmim of
1.36 by 3.0 um (about 6 fF) drawn over its own RF. It sets a zero in the
feedback factor near 5 GHz, which restores the margin that the wiring took,
and it removes the peaking at the cost of bandwidth. The next table holds
the sweep of CF on the schematic with the extracted wiring lumped onto
each node. Eye is the worst-case (peak-distortion) eye of a 20 uA pulse at
the best phase, at vp and vn and at the slicer preamplifier's output.

===========  ======================  ======================  ======================  ======================
CF           tt                      ss_hot                  ss_cold                 ff_cold
===========  ======================  ======================  ======================  ======================
none         2.56 GHz, 5.8 / 4.7     2.11 GHz, -10.6 / -15.1 1.86 GHz, -15.4 / -23.3 3.18 GHz, 28.1 / 46.2
3 fF         2.40 GHz, 11.2 / 13.4   1.99 GHz, -1.4 / -5.8   1.77 GHz, -10.2 / -18.1 2.93 GHz, 27.4 / 45.2
6 fF         2.17 GHz, 14.4 / 18.7   1.82 GHz, 2.1 / -3.9    1.66 GHz, -7.8 / -14.2  2.61 GHz, 26.6 / 44.7
10 fF        1.80 GHz, 13.5 / 13.3   1.53 GHz, 2.8 / -3.7    1.45 GHz, -4.8 / -10.5  2.11 GHz, 23.0 / 35.2
===========  ======================  ======================  ======================  ======================

Each cell gives the bandwidth and the eye at vp and vn and at the
preamplifier output, in mV. The peaking falls from 1.0 to 1.5 dB without CF
to 0.6 dB or less with 3 fF and none with 6 fF. These are scratch runs
outside the repository, on the schematic of commit e546c7b with the
extracted wiring added as cparasitic.

A TIA of lower bandwidth equalized by its CTLE, as in the 28 nm receiver,
was tried before CF: RF of 8.8 and 10.4 kOhm, a 1.5 times wider CTLE driver
with a zero near 1 GHz and an undegenerated load. It peaked by 1.5 to
2.5 dB, and its eye at vp and vn at tt fell to 3 mV or less (scratch runs,
as the table).

A stronger CTLE zero on top of CF (cap_cmim of 11 um, and 0.91 kOhm in the
sources) brought the peaking back to 0.7 to 1.2 dB and took 1 to 6 mV of
eye. A bounded random search over the CTLE's driver, degeneration, zero and
load, with and without CF, found no point that opened ss_hot or ss_cold.
The searches ran 5 to 16 evaluations each and were stopped before they
converged, so they show the trend and not an optimum.

9.2 Slicer preamplifier pole
............................

The latch input pair was the larger part of the preamplifier's load. At
0.13 um instead of 0.35 um it raises the preamplifier's pole from 2.6 to
2.9 GHz to 3.5 to 4.5 GHz over the corners (a scratch ac deck of the
preamplifier at a 0.65 V common mode, schematic), and the latch then
resolves 5 mV at ss_cold and 0.60 V in 159 ps (slicer_resolve in the run of
9.3), where it gave no decision before.

9.3 Result
..........

With CF and the shorter latch pair, every lane bench runs on the extracted
pairs. The signoff run named in the README makes no error at tt and
ff_cold (eye 14.0 and 23.2 mV at vp and vn, 93 and 113 ps around the
sampling instant), 125 errors at ss_hot and 115 at ss_cold, where the eye
at vp and vn is 0.1 and -8.9 mV. The bandwidth is 1.61 GHz at ss_cold,
2.09 GHz at tt and 2.51 GHz at ff_cold, with no peaking. Transimpedance,
noise, supply rejection with its mismatch samples, offset, loop margins and
start-up stay met at every corner.

A faster latch that resolved 5 mV within 150 ps at ss_hot moved the tt
sampling instant and made errors at tt in the lane, so it was not kept
(doc/failures/slicer-fast-latch-lane-errors.rst). The bandwidth and
bit-error rows stay missed after four recorded attempts, the first held by
the TIA loop's speed at ss_cold (8.5), the second by the slow corners' eye.
