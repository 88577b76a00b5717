* litvane: receive VGA top, connects the leaf cells

.subckt litvane vdd vss inp inn repp repn outp outn ibias en g0 g1 g2

* the fold nodes are the replica pins, crossed so that a current into repp lowers outp - outn
xbias vdd vss ibias en sp sn repn repp vcg vbf inp inn litvane_bias
xvi vss inp inn sp sn dp dn litvane_vi
xatten vdd vss dp dn repn repp g0 g1 g2 litvane_atten
xsum vss vcg repn repp lp ln litvane_sum
xload vdd vss lp ln litvane_load
xsf vdd vss vbf lp ln outp outn litvane_sf
.ends litvane
