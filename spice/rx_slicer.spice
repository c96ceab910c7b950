* ----------------------------------------------------------------------------
* rx_slicer.spice : StrongARM slicer with clock buffer and SR latch
* ----------------------------------------------------------------------------
* The tail switch and the precharge release follow the clk pin directly, so
* sampling has no buffer delay. A cap_cmim pushes the tail below ground
* during evaluation, because at ss_cold a 0.60 V common mode leaves the input
* pair and the latch too little overdrive to regenerate within the period.

.subckt rx_slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------

* delayed clock
xrdel   clk    clkrc  vss    rppd w=0.5u l=1u                       ; RC of the precharge delay, about 0.65 kOhm
xcdel   vss    clkrc  vss    vss  sg13_lv_nmos w=2u   l=1u    ng=1   ; gate cap falls as rppd rises with the corner
xdeln   clkdb  clkrc  vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; squares the RC ramp for the gate and keeper
xdelp   clkdb  clkrc  vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   ; twice the NMOS for a mid-supply trip point

* precharge gate
* pre follows the clk pin through the transmission gate while the delayed
* clock is low, so evaluation starts on the pin's own edge. The gate closes
* as the delayed clock rises and opens again as it falls, 250 ps plus the
* delay after sampling, which puts the precharge edge midway between two
* other phases' sampling edges.
xpren   clk    clkdb  pre    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; completes the fall of pre to ground
xprep   clk    clkrc  pre    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   ; wide, so the RC rather than the inverter sets the edge
xclkbn  clkb   clk    vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; drives the pull-up, the cap reset and clkbb
xclkbp  clkb   clk    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xprehi  pre    clkb   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   ; finishes the rise that the gate leaves at 0.5 V
xprekp  pre    clkdb  vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   ; weak keeper from the clk fall to the precharge edge

* tail boost
* The boost node falls with clk but rises only once clkbb has fallen too.
* The tail switch is then off, so the cap's return step stays off the held
* drains, whose difference would otherwise reach the inputs at the sampling
* edge of the phase two steps on.
xclkbbn clkbb  clkb   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; drives the 8 um boost PMOS
xclkbbp clkbb  clkb   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xbstn   boost  clk    vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=2   ; pulls the 38 fF cap down within 20 ps
xbstnd  boost  clkbb  vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; only holds boost low until clkbb falls
xbstpd  bstmid clkbb  vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2   ; series pair recharges the cap within 200 ps at ss_cold
xbstp   boost  clk    bstmid vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xcbst   boost  tailcap cap_cmim w=5u l=5u                            ; takes the tail about 0.45 V below ground
xrst    tailcap clkb  vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   ; empties the cap while clk is low
xtail   tail   clk    tailcap vss sg13_lv_nmos w=4u   l=0.13u ng=4   ; below 200 Ohm with its source below ground

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* input pair
xinp    drainp inp    tail   vss  sg13_lv_nmos w=1u   l=0.25u ng=2   ; length with most current per fF at 0.60 V
xinn    drainn inn    tail   vss  sg13_lv_nmos w=1u   l=0.25u ng=2

* kickback neutralization
xneup   drainn inp    drainn vss  sg13_lv_nmos w=0.5u l=0.25u ng=1   ; half the pair, both ends on the far drain
xneun   drainp inn    drainp vss  sg13_lv_nmos w=0.5u l=0.25u ng=1

* latch
xlatnp  setb   resetb drainp vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small, the output cap sets the regeneration time
xlatnn  resetb setb   drainn vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xlatpp  setb   resetb vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   ; restores the losing side, matched to the NMOS
xlatpn  resetb setb   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1

* precharge
xpreop  setb   pre    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   ; recovers from below ground within 170 ps at ss_cold
xpreon  resetb pre    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpredp  drainp pre    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpredn  drainn pre    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* buffers
* Two small inverters stand between each latch output and its NAND. Driven
* directly, the NAND whose output must switch loads its input through Miller
* coupling, which gave +-2 mV of hysteresis at tt.
xbufs1n set    setb   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; least load on the regenerating node
xbufs1p set    setb   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufs2n setbuf set    vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fan-out of two into the NAND inputs
xbufs2p setbuf set    vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
xbufr1n reset  resetb vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufr1p reset  resetb vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufr2n rstbuf reset  vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xbufr2p rstbuf reset  vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1

* NAND pair
xsetpa  q      setbuf vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   ; drives 5 fF and the other NAND
xsetpb  q      qb     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   ; all NAND devices equal, so both outputs match
xsetna  qfoot  setbuf vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xsetnb  q      qb     qfoot  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xrstpa  qb     rstbuf vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xrstpb  qb     q      vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xrstna  qbfoot rstbuf vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xrstnb  qb     q      qbfoot vss  sg13_lv_nmos w=1u   l=0.13u ng=1

.ends rx_slicer
