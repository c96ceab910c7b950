* ----------------------------------------------------------------------------
* rx_slicer.spice : preamplifier, boosted StrongARM and SR latch
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* input pair
xampinp  midn     inp      amptail  vss  sg13_lv_nmos w=2.4u l=0.25u ng=2   ; 0.6 um^2: 7 fF an input, offset sigma near 7.9 mV
xampinn  midp     inn      amptail  vss  sg13_lv_nmos w=2.4u l=0.25u ng=2
xamptail amptail  vss      vss      rppd w=1u   l=1.6u                      ; about 0.45 kOhm

* cascodes
* The cascodes keep the pair's Miller capacitance and the latch's kick off
* inp and inn. Their gate sits at 0.82 of the supply rather than at the
* supply, because the load drop more than doubles from ss_cold at 0.60 V
* to ff_cold at 0.72 V. They are 5 um wide rather than 6 um, which takes
* drain and overlap capacitance off ampp and ampn for the wider latch pair.
* The narrower cascode needs more gate drive, so its gate was raised to keep
* the pair's drains, and the gain, where they were.
xcascn   ampn     vcascode midn     vss  sg13_lv_nmos w=5u   l=0.25u ng=2
xcascp   ampp     vcascode midp     vss  sg13_lv_nmos w=5u   l=0.25u ng=2
xcasup   vdd      vcascode vss      rhigh w=0.5u l=7.8u
xcasdn   vcascode vss      vss      rhigh w=0.5u l=35u

* loads
xloadn   vdd      ampn     vss      rppd w=0.5u l=6.75u                     ; about 3.6 kOhm, 3.8 to 4.9 GHz with the latch pair on
xloadp   vdd      ampp     vss      rppd w=0.5u l=6.75u

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* inverted clocks
xclkbn   clkb     clk      vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xclkbp   clkb     clk      vdd      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xclkbbn  clkbb    clkb     vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xclkbbp  clkbb    clkb     vdd      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1

* precharge delay
* pre is the clk pin through an RC, so its fall 60 to 70 ps after the clk
* fall moves by 9 ps over corners. No inverter follows it, because at
* ss_cold two of them added 48 ps of spread.
xrpre    clk      pre      vss      rppd w=0.5u l=1.4u                      ; low resistance, so the precharge PMOS gates hardly pull pre back up
xcpre    vss      pre      vss      vss  sg13_lv_nmos w=5u   l=1.3u  ng=1   ; oxide capacitance falls as the rppd rises with the corner

* ----------------------------------------------------------------------------
* Tail boost
* ----------------------------------------------------------------------------
* The boost node falls with clk but rises only once clkbb has fallen too,
* so the cap's return step stays off the held drains.

xbstn    boost    clk      vss      vss  sg13_lv_nmos w=3.5u l=0.13u ng=2   ; wide, drives the 96 fF cap from the clk pin
xbstnd   boost    clkbb    vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; only holds boost low until clkbb falls
xbstpd   bstmid   clkbb    vdd      vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xbstp    boost    clk      bstmid   vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xcbst    boost    tailcap  cap_cmim w=8u l=8u                               ; takes the tail about 0.4 V below ground
xrst     tailcap  clkb     vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xtail    tail     clk      tailcap  vss  sg13_lv_nmos w=3u   l=0.13u ng=2

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail hold
* The tail is held at ground while clk is low. The input pair then stays
* in inversion, so its gate charge no longer pulls the preamplifier
* outputs at the edge, and it works against the drain precharge as a
* second gain stage.
xtailhld tail     clkb     vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* input pair
* At the 0.72 V common mode ampp and ampn sit about 0.12 V lower than at
* 0.60 V, and the pair is widened to 2.7 um for the current it then lacks.
xinp     drainp   ampp     tail     vss  sg13_lv_nmos w=2.7u l=0.13u ng=2   ; short, its gate is most of the preamplifier's load
xinn     drainn   ampn     tail     vss  sg13_lv_nmos w=2.7u l=0.13u ng=2

* latch
* setb and resetb set the resolve time, about 20 ps for each femtofarad at
* ss_hot, so every device that can share its drain on them or on the SR
* nodes has two fingers. The latch NMOS keep one finger, because with two
* the offset sigma of the 20 mismatch samples rises from 7.9 to 10.7 mV.
xlatnp   setb     resetb   drainp   vss  sg13_lv_nmos w=1.7u l=0.13u ng=1
xlatnn   resetb   setb     drainn   vss  sg13_lv_nmos w=1.7u l=0.13u ng=1
xlatpp   setb     resetb   vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=2   ; small, the boosted NMOS do the regeneration
xlatpn   resetb   setb     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=2

* precharge
* Each node has its own pair of PMOS in series, one on pre and one on the
* clk pin, so precharge starts on pre and ends on the sampling edge itself.
xpreas   presetb  pre      vdd      vdd  sg13_lv_pmos w=20u  l=0.13u ng=4   ; wide, conducts with pre still halfway down
xprecs   setb     clk      presetb  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2
xprear   preresb  pre      vdd      vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xprecr   resetb   clk      preresb  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2
xpreadp  predrp   pre      vdd      vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xprecdp  drainp   clk      predrp   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1   ; weak, so the drains start low and discharge sooner
xpreadn  predrn   pre      vdd      vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xprecdn  drainn   clk      predrn   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1

* equalizers
* The output equalizer is gated by the clk pin, not by pre. On pre it
* stayed on for about 60 ps into evaluation, because pre rises through its
* RC, and held the latch back as it began to regenerate.
xeqout   setb     clk      resetb   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xeqdrain drainp   pre      drainn   vdd  sg13_lv_pmos w=2.5u l=0.13u ng=1   ; wide, limits the drain gain in precharge and with it the Miller load on ampp

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Each output is pulled up by a PMOS on the winning latch node and pulled
* down through one inverter from the losing one, and weak inverters hold it
* through the rest of the period.

* buffers
xbufsn   set      setb     vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=2
xbufsp   set      setb     vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=2
xbufrn   reset    resetb   vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=2
xbufrp   reset    resetb   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=2

* drivers
xqup     q        setb     vdd      vdd  sg13_lv_pmos w=1.0u l=0.13u ng=2   ; setb goes below ground, so 1 um is enough and loads setb less
xqdn     q        reset    vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=2
xqbup    qb       resetb   vdd      vdd  sg13_lv_pmos w=1.0u l=0.13u ng=2
xqbdn    qb       set      vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=2

* keepers
xkeepqn  q        qb       vss      vss  sg13_lv_nmos w=0.18u l=0.13u ng=1  ; weaker than the drivers at every corner
xkeepqp  q        qb       vdd      vdd  sg13_lv_pmos w=0.16u l=0.13u ng=1
xkeepbn  qb       q        vss      vss  sg13_lv_nmos w=0.18u l=0.13u ng=1
xkeepbp  qb       q        vdd      vdd  sg13_lv_pmos w=0.16u l=0.13u ng=1

.ends rx_slicer
