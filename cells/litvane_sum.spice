* litvane_sum: NMOS common-gate pair on the fold nodes

.subckt litvane_sum vss vcg fp fn lp ln

* 80/0.45 at 0.37 mA: 1/gm near 270 ohm at tt, against about 1 pF on each fold node
xmcgp lp vcg fp vss sg13_hv_nmos w=80u l=0.45u ng=8 as=22.7p ad=15.2p ps=134.5u pd=83u
xmcgn ln vcg fn vss sg13_hv_nmos w=80u l=0.45u ng=8 as=22.7p ad=15.2p ps=134.5u pd=83u
.ends litvane_sum
