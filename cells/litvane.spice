* litvane: receive VGA top, connects the leaf cells

.subckt litvane vdd vss inp inn repp repn outp outn ibias en g0 g1 g2

* the fold nodes are the replica pins, crossed so that a current into repp lowers outp - outn
xbias vdd vss ibias en sp sn repn repp vcg vbf inp inn litvane_bias
xvi vss inp inn sp sn dp dn litvane_vi
xdrive vdd vss g0 g1 g2 pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten_drive
xatten vdd vss dp dn repn repp pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten
xsum vss vcg repn repp lp ln litvane_sum
xload vdd vss lp ln litvane_load
xsf vdd vss vbf lp ln outp outn litvane_sf

* N-well junctions on signal nodes, which the extraction does not hold. Each is the
* drawn well's area and perimeter at the kit's well junction figures (70 aF/um2 and
* 471 aF/um at zero bias), taken at the node's reverse bias.
* attenuator wells on the V/I drains, 1329 um2 and 327 um each, near 1.0 V
xwell_dp dp vss cparasitic c=172f
xwell_dn dn vss cparasitic c=172f
* V/I wells on the tail nodes, near 1.9 V: sn 1197 um2 and 230 um in two halves, sp 879 um2 and 128 um
xwell_sn sn vss cparasitic c=113f
xwell_sp sp vss cparasitic c=70f
.ends litvane
