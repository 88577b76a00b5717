* litvane_atten: binary current-steering attenuator with gain-code drivers

* one steering unit: pass to own fold node, or dump half to each fold node
* vi is the V/I drain and also the n-well of its side
.subckt litvane_atten_unit vi own fp fn pass dump
* Vov 0.3 V at 125 uA, sigma(I) 0.7 %, 8 fingers with inner drains
xpass own pass vi vi sg13_hv_pmos w=33u l=0.45u ng=8 as=7.51p ad=6.27p ps=44.89u pd=36.04u
* half units, same finger as xpass
xdumpp fp dump vi vi sg13_hv_pmos w=16.5u l=0.45u ng=4 as=4.37p ad=3.14p ps=26.87u pd=18.02u
xdumpn fn dump vi vi sg13_hv_pmos w=16.5u l=0.45u ng=4 as=4.37p ad=3.14p ps=26.87u pd=18.02u
.ends litvane_atten_unit

* two inverters ahead of the line drivers of one bit
.subckt litvane_atten_predriver vdd vss bit inverted buffered
xn1 inverted bit vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 inverted bit vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 buffered inverted vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 buffered inverted vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends litvane_atten_predriver

.subckt litvane_atten vdd vss dp dn fp fn g0 g1 g2

* fixed unit, always passed
xp0 dp fp fp fn vss vdd litvane_atten_unit
xn0 dn fn fp fn vss vdd litvane_atten_unit

* g0
xp1 dp fp fp fn pass0 dump0 litvane_atten_unit
xn1 dn fn fp fn pass0 dump0 litvane_atten_unit

* g1
xp2 dp fp fp fn pass1 dump1 litvane_atten_unit
xp3 dp fp fp fn pass1 dump1 litvane_atten_unit
xn2 dn fn fp fn pass1 dump1 litvane_atten_unit
xn3 dn fn fp fn pass1 dump1 litvane_atten_unit

* g2
xp4 dp fp fp fn pass2 dump2 litvane_atten_unit
xp5 dp fp fp fn pass2 dump2 litvane_atten_unit
xp6 dp fp fp fn pass2 dump2 litvane_atten_unit
xp7 dp fp fp fn pass2 dump2 litvane_atten_unit
xn4 dn fn fp fn pass2 dump2 litvane_atten_unit
xn5 dn fn fp fn pass2 dump2 litvane_atten_unit
xn6 dn fn fp fn pass2 dump2 litvane_atten_unit
xn7 dn fn fp fn pass2 dump2 litvane_atten_unit

* predrivers
xpre0 vdd vss g0 g0_inverted g0_buffered litvane_atten_predriver
xpre1 vdd vss g1 g1_inverted g1_buffered litvane_atten_predriver
xpre2 vdd vss g2 g2_inverted g2_buffered litvane_atten_predriver

* line drivers
* The pull-up is a switch in series with a long always-on PMOS, which sets the
* slow turn-off edge. The long device sits next to the line so that its
* channel charge is not dumped onto the line when the switch closes.
xpull0 pass0 g0_buffered vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitch0p starve0p g0_buffered vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve0p pass0 vss starve0p vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpull0d dump0 g0_inverted vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitch0d starve0d g0_inverted vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve0d dump0 vss starve0d vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xpull1 pass1 g1_buffered vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswitch1p starve1p g1_buffered vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve1p pass1 vss starve1p vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull1d dump1 g1_inverted vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswitch1d starve1d g1_inverted vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve1d dump1 vss starve1d vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull2 pass2 g2_buffered vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xswitch2p starve2p g2_buffered vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve2p pass2 vss starve2p vdd sg13_hv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpull2d dump2 g2_inverted vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xswitch2d starve2d g2_inverted vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve2d dump2 vss starve2d vdd sg13_hv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wiring, estimated
xcdp dp vss cparasitic c=30f
xcdn dn vss cparasitic c=30f
xcfp fp vss cparasitic c=40f
xcfn fn vss cparasitic c=40f
xcpass0 pass0 vss cparasitic c=10f
xcdump0 dump0 vss cparasitic c=10f
xcpass1 pass1 vss cparasitic c=20f
xcdump1 dump1 vss cparasitic c=20f
xcpass2 pass2 vss cparasitic c=40f
xcdump2 dump2 vss cparasitic c=40f

* n-well of each side against the substrate, estimated
xcwellp dp vss cparasitic c=150f
xcwelln dn vss cparasitic c=150f

.ends litvane_atten
