* ----------------------------------------------------------------------------
* rx_well_bias.spice : forward bias of the front-end wells
* ----------------------------------------------------------------------------
* First cut: both wells held at their rails.

.subckt rx_well_bias vnw vpw vdd vss

xrnw  vdd  vnw  vss  rppd w=1u l=1u
xrpw  vpw  vss  vss  rppd w=1u l=1u

.ends rx_well_bias
