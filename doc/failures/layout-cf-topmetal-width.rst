CF top plate narrower than TopMetal1 allows
===========================================

The first drawing of CF joined a 1.64 um TopMetal1 strap to the cmim
PCell's own top plate, starting 0.5 um inside the capacitor. The PCell's
TopMetal1 is only 0.06 um wider than the MIM (1.42 um for 1.36 um) and
reaches 0.34 um from the MIM's ends, so a 0.16 um sliver of it stuck out
beyond the strap. A second try started the strap 0.44 um inside, the
figure read off a 1.2 by 3.4 um PCell, and still left 0.1 um, because
that offset depends on the capacitor's size. KLayout's DRC (signoff run of signoff/rx_tia_pair.toml
with --only drc,lvs) reported TM1.a, minimum TopMetal1 width 1.64 um, at
both capacitors, while LVS matched.

The strap now starts 0.2 um inside the MIM's near end, so it covers the
PCell's TopMetal1 whole, and DRC passes.
