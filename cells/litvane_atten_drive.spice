* litvane_atten_drive: gain-code line drivers of the attenuator

* two inverters ahead of the line drivers of one bit
.subckt litvane_atten_predriver vdd vss bit inverted buffered
* small, light load
xn1 inverted bit vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 inverted bit vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 buffered inverted vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 buffered inverted vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends litvane_atten_predriver

.subckt litvane_atten_drive vdd vss g0 g1 g2 pass0 dump0 pass1 dump1 pass2 dump2

* predrivers
xpre0 vdd vss g0 inverted0 buffered0 litvane_atten_predriver
xpre1 vdd vss g1 inverted1 buffered1 litvane_atten_predriver
xpre2 vdd vss g2 inverted2 buffered2 litvane_atten_predriver

* Line drivers. A line turns its switches on with a strong pull-down and off
* through a long always-on PMOS, so the turn-off edge is over 15 times slower
* (make before break). The long device sits on the line side of the pull-up
* switch, which keeps its channel charge off the line when the switch closes.
* Every device scales with the line's load of 2, 4 or 8 unit widths.

* g0 lines
* pull-down, fall to 0.3 V under 1 ns
xdown_pass0 pass0 buffered0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdown_dump0 dump0 inverted0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-up switch
xswitch_pass0 starve_pass0 buffered0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_dump0 starve_dump0 inverted0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 2 uA, rise to 0.3 V in about 35 ns
xstarve_pass0 pass0 vss starve_pass0 vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstarve_dump0 dump0 vss starve_dump0 vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* g1 lines, twice g0
xdown_pass1 pass1 buffered1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdown_dump1 dump1 inverted1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswitch_pass1 starve_pass1 buffered1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_dump1 starve_dump1 inverted1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve_pass1 pass1 vss starve_pass1 vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve_dump1 dump1 vss starve_dump1 vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* g2 lines, four times g0
xdown_pass2 pass2 buffered2 vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdown_dump2 dump2 inverted2 vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xswitch_pass2 starve_pass2 buffered2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_dump2 starve_dump2 inverted2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstarve_pass2 pass2 vss starve_pass2 vdd sg13_hv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstarve_dump2 dump2 vss starve_dump2 vdd sg13_hv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* route from the drivers to the switch array, estimated
xwire_pass0 pass0 vss cparasitic c=10f
xwire_dump0 dump0 vss cparasitic c=10f
xwire_pass1 pass1 vss cparasitic c=10f
xwire_dump1 dump1 vss cparasitic c=10f
xwire_pass2 pass2 vss cparasitic c=10f
xwire_dump2 dump2 vss cparasitic c=10f
.ends litvane_atten_drive
