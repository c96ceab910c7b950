* ----------------------------------------------------------------------------
* rx_slicer.spice : preamplifier, boosted StrongARM and SR latch
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* input pair
xampinp  midn     inp      amptail  vss  sg13_lv_nmos w=2.4u l=0.25u ng=2   ; 0.6 um^2: 7 fF an input, offset sigma near 7.5 mV
xampinn  midp     inn      amptail  vss  sg13_lv_nmos w=2.4u l=0.25u ng=2
xamptail amptail  vss      vss      rppd w=1u   l=1.6u                      ; about 0.45 kOhm

* cascodes
* The cascodes keep the pair's Miller capacitance and the latch's kick off
* inp and inn. Their gate sits at 0.79 of the supply rather than at the
* supply, because the load drop more than doubles from ss_cold at 0.60 V
* to ff_cold at 0.72 V.
xcascn   ampn     vcascode midn     vss  sg13_lv_nmos w=6u   l=0.25u ng=2
xcascp   ampp     vcascode midp     vss  sg13_lv_nmos w=6u   l=0.25u ng=2
xcasup   vdd      vcascode vss      rhigh w=0.5u l=9.2u
xcasdn   vcascode vss      vss      rhigh w=0.5u l=35u

* loads
xloadn   vdd      ampn     vss      rppd w=0.5u l=6.75u                     ; about 3.6 kOhm, 3.5 to 4.5 GHz with the latch pair on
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
xinp     drainp   ampp     tail     vss  sg13_lv_nmos w=2.4u l=0.13u ng=2   ; short, its gate is most of the preamplifier's load
xinn     drainn   ampn     tail     vss  sg13_lv_nmos w=2.4u l=0.13u ng=2

* latch
xlatnp   setb     resetb   drainp   vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xlatnn   resetb   setb     drainn   vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xlatpp   setb     resetb   vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1   ; small, the boosted NMOS do the regeneration
xlatpn   resetb   setb     vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1

* precharge
* Each node has its own pair of PMOS in series, one on pre and one on the
* clk pin, so precharge starts on pre and ends on the sampling edge itself.
xpreas   presetb  pre      vdd      vdd  sg13_lv_pmos w=20u  l=0.13u ng=4   ; wide, conducts with pre still halfway down
xprecs   setb     clk      presetb  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
xprear   preresb  pre      vdd      vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xprecr   resetb   clk      preresb  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
xpreadp  predrp   pre      vdd      vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xprecdp  drainp   clk      predrp   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1   ; holds the drain well above ground against the input pair
xpreadn  predrn   pre      vdd      vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xprecdn  drainn   clk      predrn   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1

* equalizers
xeqout   setb     pre      resetb   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xeqdrain drainp   pre      drainn   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Each output is pulled up by a PMOS on the winning latch node and pulled
* down through one inverter from the losing one, and weak inverters hold it
* through the rest of the period.

* buffers
xbufsn   set      setb     vss      vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xbufsp   set      setb     vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufrn   reset    resetb   vss      vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xbufrp   reset    resetb   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1

* drivers
xqup     q        setb     vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   ; setb goes below ground, so this PMOS is fully on
xqdn     q        reset    vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xqbup    qb       resetb   vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
xqbdn    qb       set      vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=1

* keepers
xkeepqn  q        qb       vss      vss  sg13_lv_nmos w=0.18u l=0.13u ng=1  ; weaker than the drivers at every corner
xkeepqp  q        qb       vdd      vdd  sg13_lv_pmos w=0.16u l=0.13u ng=1
xkeepbn  qb       q        vss      vss  sg13_lv_nmos w=0.18u l=0.13u ng=1
xkeepbp  qb       q        vdd      vdd  sg13_lv_pmos w=0.16u l=0.13u ng=1

.ends rx_slicer
