* ----------------------------------------------------------------------------
* pwell_test.spice : NMOS in an isolated p-well, PMOS in its own nwell
* ----------------------------------------------------------------------------
* The isolbox device is left out, because Magic does not extract it. Its ring
* is tied to vdd in the layout, and the level above adds the device.

.subckt pwell_test d g s dp gp sp vpw vnw vdd vss

xmn  d   g   s   vpw  sg13_lv_nmos w=2u l=0.13u ng=2  ; two fingers, as in the front-end pairs
xmp  dp  gp  sp  vnw  sg13_lv_pmos w=2u l=0.13u ng=2

.ends pwell_test
