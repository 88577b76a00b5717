* litvane_atten_drive: gain-code line drivers of the attenuator

* two inverters ahead of the slots of one bit
.subckt litvane_atten_predriver vdd vss bit inverted buffered
* small, light load
xn1 inverted bit vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 inverted bit vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 buffered inverted vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 buffered inverted vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends litvane_atten_predriver

* inverter ahead of a line's pull-down
.subckt litvane_atten_invert vdd vss in out
* fast edges into a line's pull-down and switch
xp out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends litvane_atten_invert

* One slot: a current-starved inverter into a MOS load, then an inverter. The drawn route adds about
* 13 fF to the 10 fF load, so the starved devices are twice the width that the load alone would need.
.subckt litvane_atten_slot vdd vss in out
* long devices starve the load node; the PMOS is 2.4 times wider so both edges take as long
xp_slow slow in vdd vdd sg13_hv_pmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
xn_slow slow in vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate load, 10 fF
xload vss slow vss vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xout vdd vss slow out litvane_atten_invert
.ends litvane_atten_slot

* Hold of one bit: a starved inverter like the slot's into a larger load, so that it tracks the
* slots over the corners
.subckt litvane_atten_hold vdd vss in late inverted
* the slot's PMOS and half its NMOS
xp_slow slow in vdd vdd sg13_hv_pmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
xn_slow slow in vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate load, about 0.8 pF, so that the hold ends after the last unit has turned on at every corner
xload vss slow vss vss sg13_hv_nmos w=18u l=10u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* Late and inverted late drive the late pull-downs of up to four lines. Their own pull-downs are
* 2/1 um because each line falling at its slot kicks the node below vss through the late
* pull-down's gate, by about 50 mV at this size and 0.2 V at 0.5/2 um.
xp_late late slow vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_late late slow vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_inverted inverted late vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_inverted inverted late vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends litvane_atten_hold

* One gate line. early high pulls it down at the unit's own slot, and late holds it down until
* the bit's hold ends; only then the starved pull-up takes it through the switches' conducting
* range, and once past an NMOS threshold the sense inverter turns on the booster, which takes
* the rest of the swing quickly. The starve device and the booster sit on the vdd side of the
* switch, so no node floats at the operating point.
.subckt litvane_atten_line vdd vss early late line
* turn-on: two units' switch gates to 0.3 V in 0.41 to 0.69 ns over the corners
xdown_early line early vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* holds the line while its complement and later units turn on and dip the V/I drain
xdown_late line late vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The starved pull-up takes a released line through the switches' conducting range. The hold
* already keeps the line down past the last turn-on, so the starve only sets how gently the unit
* hands its current over, and at 3.5 um the booster takes over about 10 ns sooner than at 7 um,
* which is most of the settling after a change.
xstarve up vss vdd vdd sg13_hv_pmos w=0.5u l=3.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.24 mA through booster and switch: the line goes from 0.75 V to vdd in about 5 ns
xboost up kick vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitch line early up vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak PMOS puts the threshold just above the NMOS's own (0.7 to 0.8 V), well above 0.3 V
xsense_n kick line vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsense_p kick line vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The route from the driver to the array is in the drawn cell's extraction, so the 2 fF estimate that
* stood here is gone (LVS refuses ideal elements).
.ends litvane_atten_line

* one unit pair: the pass line turns on with on, the dump line with its inverse
.subckt litvane_atten_pair vdd vss on late inverted_late pass dump
xoff vdd vss on off litvane_atten_invert
xpass vdd vss on late pass litvane_atten_line
xdump vdd vss off inverted_late dump litvane_atten_line
.ends litvane_atten_pair

* A code change turns the units on one after another, a slot apart: g0's unit, g1's two, then
* g2's four. Every turning-off line waits for its bit's hold, which ends after the last slot.
.subckt litvane_atten_drive vdd vss g0 g1 g2 pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a
+ pass2b dump2b pass2c dump2c pass2d dump2d

* predrivers
xpre0 vdd vss g0 inverted0 buffered0 litvane_atten_predriver
xpre1 vdd vss g1 inverted1 buffered1 litvane_atten_predriver
xpre2 vdd vss g2 inverted2 buffered2 litvane_atten_predriver

* holds
xhold0 vdd vss buffered0 late0 inverted_late0 litvane_atten_hold
xhold1 vdd vss buffered1 late1 inverted_late1 litvane_atten_hold
xhold2 vdd vss buffered2 late2 inverted_late2 litvane_atten_hold

* slots 0 to 6; g2 waits two slots for g1's units
xslot0 vdd vss inverted0 on0 litvane_atten_invert
xslot1a vdd vss buffered1 on1a litvane_atten_slot
xslot1b vdd vss on1a on1b litvane_atten_slot
xwait2a vdd vss buffered2 wait2a litvane_atten_slot
xwait2b vdd vss wait2a wait2b litvane_atten_slot
xslot2a vdd vss wait2b on2a litvane_atten_slot
xslot2b vdd vss on2a on2b litvane_atten_slot
xslot2c vdd vss on2b on2c litvane_atten_slot
xslot2d vdd vss on2c on2d litvane_atten_slot

* line pairs
xpair0 vdd vss on0 late0 inverted_late0 pass0 dump0 litvane_atten_pair
xpair1a vdd vss on1a late1 inverted_late1 pass1a dump1a litvane_atten_pair
xpair1b vdd vss on1b late1 inverted_late1 pass1b dump1b litvane_atten_pair
xpair2a vdd vss on2a late2 inverted_late2 pass2a dump2a litvane_atten_pair
xpair2b vdd vss on2b late2 inverted_late2 pass2b dump2b litvane_atten_pair
xpair2c vdd vss on2c late2 inverted_late2 pass2c dump2c litvane_atten_pair
xpair2d vdd vss on2d late2 inverted_late2 pass2d dump2d litvane_atten_pair
.ends litvane_atten_drive
