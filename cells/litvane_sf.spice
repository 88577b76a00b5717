* litvane_sf: PMOS source followers with PMOS current sources

.subckt litvane_sf vdd vss vbf lp ln outp outn

* followers, bulk to source: 300/0.4 at 0.6 mA, 0.2 V overdrive, so the output stack fits 3.0 V
xmfp vss lp outp outp sg13_hv_pmos w=300u l=0.4u ng=20 as=57p ad=57p ps=338u pd=330u
xmfn vss ln outn outn sg13_hv_pmos w=300u l=0.4u ng=20 as=57p ad=57p ps=338u pd=330u

* sources: 12 bias diode widths for 0.6 mA, 0.19 V saturation voltage for the high output peak
xmbp outp vbf vdd vdd sg13_hv_pmos w=504u l=0.5u ng=14 as=95.8p ad=95.8p ps=559u pd=537u
xmbn outn vbf vdd vdd sg13_hv_pmos w=504u l=0.5u ng=14 as=95.8p ad=95.8p ps=559u pd=537u
.ends litvane_sf
