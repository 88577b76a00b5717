* litvane: receive VGA top, connects the leaf cells

.subckt litvane vdd vss inp inn repp repn outp outn ibias en g0 g1 g2

* the fold nodes are the replica pins, crossed so that a current into repp lowers outp - outn
xbias vdd vss ibias en sp sn dp dn repn repp vcg vbf inp inn outp outn lp ln litvane_bias
xvi vss inp inn sp sn dp dn litvane_vi
xdrive vdd vss g0 g1 g2 pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten_drive
xatten vdd vss dp dn repn repp pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten
xsum vss vcg repn repp lp ln litvane_sum
xload vdd vss lp ln litvane_load
xsf vdd vss vbf lp ln outp outn litvane_sf

* Routes from the bias cell to its neighbours, estimated until the top cell is drawn. They
* were the bias cell's own wire estimates, which its drawing now replaces inside the cell.
xcwsp sp vss cparasitic c=20f
xcwsn sn vss cparasitic c=20f
xcwdp dp vss cparasitic c=5f
xcwdn dn vss cparasitic c=5f
xcwop outp vss cparasitic c=5f
xcwon outn vss cparasitic c=5f
xcwfp repn vss cparasitic c=30f
xcwfn repp vss cparasitic c=30f

* N-well junctions on signal nodes, which the extraction does not hold: the kit's n-well
* to substrate diode at each drawn well's area and perimeter, reverse-biased by its node.
* attenuator wells on the V/I drains, two pieces of 81.78 x 8.58 um a side, as the kit's
* n-well to substrate junction so that they follow the drain voltage (about 197 fF at 1.0 V)
xwell_dp dp vss ddnwpsub w=81.78u l=8.58u mf=2
xwell_dn dn vss ddnwpsub w=81.78u l=8.58u mf=2
* V/I wells on the tail nodes, two of 19.18 x 26.92 um on each, as the same junction (100 fF at 1.9 V)
xwell_sn sn vss ddnwpsub w=19.18u l=26.92u mf=2
xwell_sp sp vss ddnwpsub w=19.18u l=26.92u mf=2
* follower wells on the outputs, one of 20.62 x 19.22 um on each, as the same junction (40 fF at 2.35 V)
xwell_outp outp vss ddnwpsub w=20.62u l=19.22u
xwell_outn outn vss ddnwpsub w=20.62u l=19.22u
.ends litvane
