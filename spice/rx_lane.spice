* ----------------------------------------------------------------------------
* rx_lane.spice : receiver lane top level with estimated wire loads
* ----------------------------------------------------------------------------
* Wire loads are the kit's cparasitic at 0.15 fF/um, each with its length.
* rx_lane_core brings out the two loop-break points (RF's far end and the
* DC-loop sink) and the two front-end wells. rx_lane ties the break points and
* adds the well-bias block, so that the loop benches can probe all three loops.

.subckt rx_lane_core pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 fbm outm sink vnw vpw vdd vss

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

xtia   pd   inr  fbm  outr outm outr vnw vpw vdd vss  rx_tia_pair
xctle  outm outr vp   vn   vnw  vpw  vdd vss       rx_ctle_pair
xdcoc  vp   vn   sink inr  vdd  vss  rx_dcoc

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------

xs0    vp   vn   clk0 d0   db0  vdd  vss  rx_slicer
xs1    vp   vn   clk1 d1   db1  vdd  vss  rx_slicer
xs2    vp   vn   clk2 d2   db2  vdd  vss  rx_slicer
xs3    vp   vn   clk3 d3   db3  vdd  vss  rx_slicer

* ----------------------------------------------------------------------------
* Wells of the drawn pairs
* ----------------------------------------------------------------------------
* The isolated p-well and its ring are devices that Magic does not extract,
* so they stand here for schematic and extracted runs alike. The nwell's
* junction to the substrate is the kit's deep-nwell diode. All four are sized
* as drawn by layout/rx_pairs.py: isolbox w and l are those of its PCell, ring
* included, and the nwell is the drawn rectangle.

xisot  vpw  vdd  vss  isolbox  w=9.7u  l=32.4u      ; TIA pair p-well
xisoc  vpw  vdd  vss  isolbox  w=9.7u  l=29.49u     ; CTLE pair p-well
xnwt   vnw  vss  ddnwpsub  w=12.6u l=29.9u          ; TIA pair nwell
xnwc   vnw  vss  ddnwpsub  w=11.6u l=38.27u         ; CTLE pair nwell

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xwpd   pd   vss  cparasitic c=1.5f                  ; 10 um, bond pad to TIA input and sink
xwinr  inr  vss  cparasitic c=1.5f                  ; 10 um, sink copy to replica input, as main
xwoutm outm vss  cparasitic c=1.5f                  ; 10 um, TIA to CTLE
xwoutr outr vss  cparasitic c=1.5f                  ; 10 um
xwfbm  fbm  vss  cparasitic c=0.75f                 ; 5 um, RF return
xwfbr  outr vss  cparasitic c=0.75f                 ; 5 um, replica RF return, as main
xwvp   vp   vss  cparasitic c=9f                    ; 60 um trunk to four slicers and the sense filter
xwvn   vn   vss  cparasitic c=9f                    ; 60 um
xwsink sink vss  cparasitic c=1.5f                  ; 10 um, sink drain to TIA input
xwc0   clk0 vss  cparasitic c=3f                    ; 20 um, each clock from the lane edge
xwc1   clk1 vss  cparasitic c=3f
xwc2   clk2 vss  cparasitic c=3f
xwc3   clk3 vss  cparasitic c=3f
xwd0   d0   vss  cparasitic c=3f                    ; 20 um, each decision to the lane edge
xwd1   d1   vss  cparasitic c=3f
xwd2   d2   vss  cparasitic c=3f
xwd3   d3   vss  cparasitic c=3f
xwdb0  db0  vss  cparasitic c=3f                    ; unused complement, routed as its pair
xwdb1  db1  vss  cparasitic c=3f
xwdb2  db2  vss  cparasitic c=3f
xwdb3  db3  vss  cparasitic c=3f

.ends rx_lane_core

* ----------------------------------------------------------------------------
* Lane with every loop closed
* ----------------------------------------------------------------------------

.subckt rx_lane pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 vdd vss
xcore  pd clk0 clk1 clk2 clk3 d0 d1 d2 d3 outm outm pd vnw vpw vdd vss  rx_lane_core
xwell  vnw  vpw  vdd  vss  ctl  ctl  rx_well_bias
.ends rx_lane
