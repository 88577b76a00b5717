* litvane_atten: binary current-steering attenuator, the drawn switch array

* one steering unit: pass to own fold node, or dump half to each fold node
* vi is the V/I drain and also the n-well of its side
.subckt litvane_atten_unit vi own fp fn pass dump
* Vov 0.32 V at 125 uA, 8 fingers with inner drains. L = 0.8 um holds the
* output conductance that a dumped half works against (the fold nodes move in
* antiphase) to about 0.1 dB on the +6 to +12 dB step; 46.8 um keeps the V/I
* drain low.
xpass own pass vi vi sg13_hv_pmos w=46.8u l=0.8u ng=8 as=10.6p ad=8.89p ps=62.5u pd=50.02u
* half of xpass, same fingers
xdumpp fp dump vi vi sg13_hv_pmos w=23.4u l=0.8u ng=4 as=6.22p ad=4.45p ps=37.22u pd=25.02u
xdumpn fn dump vi vi sg13_hv_pmos w=23.4u l=0.8u ng=4 as=6.22p ad=4.45p ps=37.22u pd=25.02u
.ends litvane_atten_unit

.subckt litvane_atten vdd vss dp dn fp fn pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d

* fixed unit
xp0 dp fp fp fn vss vdd litvane_atten_unit
xn0 dn fn fp fn vss vdd litvane_atten_unit

* g0 unit
xp1 dp fp fp fn pass0 dump0 litvane_atten_unit
xn1 dn fn fp fn pass0 dump0 litvane_atten_unit

* g1 units, one line pair for each unit of a side
xp2 dp fp fp fn pass1a dump1a litvane_atten_unit
xp3 dp fp fp fn pass1b dump1b litvane_atten_unit
xn2 dn fn fp fn pass1a dump1a litvane_atten_unit
xn3 dn fn fp fn pass1b dump1b litvane_atten_unit

* g2 units
xp4 dp fp fp fn pass2a dump2a litvane_atten_unit
xp5 dp fp fp fn pass2b dump2b litvane_atten_unit
xp6 dp fp fp fn pass2c dump2c litvane_atten_unit
xp7 dp fp fp fn pass2d dump2d litvane_atten_unit
xn4 dn fn fp fn pass2a dump2a litvane_atten_unit
xn5 dn fn fp fn pass2b dump2b litvane_atten_unit
xn6 dn fn fp fn pass2c dump2c litvane_atten_unit
xn7 dn fn fp fn pass2d dump2d litvane_atten_unit
.ends litvane_atten
