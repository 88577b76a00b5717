* litvane_atten gate-line edges under the real switch load

.include "../cells/litvane_atten.spice"
.include "../cells/litvane_atten_drive.spice"

vsupply vdd 0 {vdd}

* bench current sources, 1.0 mA into each V/I drain
iref_p ref_p 0 1m
iref_n ref_n 0 1m
xref_p ref_p ref_p vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xref_n ref_n ref_n vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xsource_p dp ref_p vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xsource_n dn ref_n vdd vdd sg13_hv_pmos w=200u l=2u ng=10

vfold_p fp 0 0.5
vfold_n fn 0 0.5

* one bit at a time, up and down, 1 us apart, through 50 ohm with 1 ns edges
vcode0 code0 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0)
vcode1 code1 0 pwl(0 0 2.1u 0 2.101u {vdd} 3.1u {vdd} 3.101u 0)
vcode2 code2 0 pwl(0 0 4.1u 0 4.101u {vdd} 5.1u {vdd} 5.101u 0)
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50

xdrive vdd 0 g0 g1 g2 pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a
+ pass2b dump2b pass2c dump2c pass2d dump2d litvane_atten_drive
xdut vdd 0 dp dn fp fn pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a
+ pass2b dump2b pass2c dump2c pass2d dump2d litvane_atten

.save v(g0) v(g1) v(g2) v(pass0) v(dump0) v(pass1a) v(dump1a) v(pass1b) v(dump1b) v(pass2a) v(dump2a) v(pass2b) v(dump2b) v(pass2c) v(dump2c) v(pass2d) v(dump2d)
.save v(xdrive.on0) v(xdrive.xpair0.off) v(xdrive.on1a) v(xdrive.xpair1a.off) v(xdrive.on1b) v(xdrive.xpair1b.off) v(xdrive.on2a) v(xdrive.xpair2a.off) v(xdrive.on2b) v(xdrive.xpair2b.off) v(xdrive.on2c) v(xdrive.xpair2c.off) v(xdrive.on2d) v(xdrive.xpair2d.off)
.save v(xdrive.late0) v(xdrive.inverted_late0) v(xdrive.late1) v(xdrive.inverted_late1) v(xdrive.late2) v(xdrive.inverted_late2)
.tran 0.2n 5.6u

* A line turns on when it falls through 0.3 V and off when it rises through it. on and off are
* timed from the code pin crossing vdd/2, so their difference is the unit's make-before-break
* overlap. Each edge is also timed from its own input (the slot output for a turn-on, the
* bit's hold output for a turn-off), and ratio is the turn-off edge over the turn-on edge.
.meas tran on_0_up trig v(g0) val={vdd/2} rise=1 targ v(pass0) val=0.3 fall=1
.meas tran off_0_up trig v(g0) val={vdd/2} rise=1 targ v(dump0) val=0.3 rise=1
.meas tran turn_on_0_up trig v(xdrive.on0) val={vdd/2} rise=1 targ v(pass0) val=0.3 fall=1
.meas tran turn_off_0_up trig v(xdrive.inverted_late0) val={vdd/2} fall=1 targ v(dump0) val=0.3 rise=1
.meas tran overlap_0_up param='off_0_up-on_0_up'
.meas tran ratio_0_up param='turn_off_0_up/turn_on_0_up'
.meas tran on_0_down trig v(g0) val={vdd/2} fall=1 targ v(dump0) val=0.3 fall=1
.meas tran off_0_down trig v(g0) val={vdd/2} fall=1 targ v(pass0) val=0.3 rise=1
.meas tran turn_on_0_down trig v(xdrive.xpair0.off) val={vdd/2} rise=1 targ v(dump0) val=0.3 fall=1
.meas tran turn_off_0_down trig v(xdrive.late0) val={vdd/2} fall=1 targ v(pass0) val=0.3 rise=1
.meas tran overlap_0_down param='off_0_down-on_0_down'
.meas tran ratio_0_down param='turn_off_0_down/turn_on_0_down'
.meas tran on_1a_up trig v(g1) val={vdd/2} rise=1 targ v(pass1a) val=0.3 fall=1
.meas tran off_1a_up trig v(g1) val={vdd/2} rise=1 targ v(dump1a) val=0.3 rise=1
.meas tran turn_on_1a_up trig v(xdrive.on1a) val={vdd/2} rise=1 targ v(pass1a) val=0.3 fall=1
.meas tran turn_off_1a_up trig v(xdrive.inverted_late1) val={vdd/2} fall=1 targ v(dump1a) val=0.3 rise=1
.meas tran overlap_1a_up param='off_1a_up-on_1a_up'
.meas tran ratio_1a_up param='turn_off_1a_up/turn_on_1a_up'
.meas tran on_1a_down trig v(g1) val={vdd/2} fall=1 targ v(dump1a) val=0.3 fall=1
.meas tran off_1a_down trig v(g1) val={vdd/2} fall=1 targ v(pass1a) val=0.3 rise=1
.meas tran turn_on_1a_down trig v(xdrive.xpair1a.off) val={vdd/2} rise=1 targ v(dump1a) val=0.3 fall=1
.meas tran turn_off_1a_down trig v(xdrive.late1) val={vdd/2} fall=1 targ v(pass1a) val=0.3 rise=1
.meas tran overlap_1a_down param='off_1a_down-on_1a_down'
.meas tran ratio_1a_down param='turn_off_1a_down/turn_on_1a_down'
.meas tran on_1b_up trig v(g1) val={vdd/2} rise=1 targ v(pass1b) val=0.3 fall=1
.meas tran off_1b_up trig v(g1) val={vdd/2} rise=1 targ v(dump1b) val=0.3 rise=1
.meas tran turn_on_1b_up trig v(xdrive.on1b) val={vdd/2} rise=1 targ v(pass1b) val=0.3 fall=1
.meas tran turn_off_1b_up trig v(xdrive.inverted_late1) val={vdd/2} fall=1 targ v(dump1b) val=0.3 rise=1
.meas tran overlap_1b_up param='off_1b_up-on_1b_up'
.meas tran ratio_1b_up param='turn_off_1b_up/turn_on_1b_up'
.meas tran on_1b_down trig v(g1) val={vdd/2} fall=1 targ v(dump1b) val=0.3 fall=1
.meas tran off_1b_down trig v(g1) val={vdd/2} fall=1 targ v(pass1b) val=0.3 rise=1
.meas tran turn_on_1b_down trig v(xdrive.xpair1b.off) val={vdd/2} rise=1 targ v(dump1b) val=0.3 fall=1
.meas tran turn_off_1b_down trig v(xdrive.late1) val={vdd/2} fall=1 targ v(pass1b) val=0.3 rise=1
.meas tran overlap_1b_down param='off_1b_down-on_1b_down'
.meas tran ratio_1b_down param='turn_off_1b_down/turn_on_1b_down'
.meas tran on_2a_up trig v(g2) val={vdd/2} rise=1 targ v(pass2a) val=0.3 fall=1
.meas tran off_2a_up trig v(g2) val={vdd/2} rise=1 targ v(dump2a) val=0.3 rise=1
.meas tran turn_on_2a_up trig v(xdrive.on2a) val={vdd/2} rise=1 targ v(pass2a) val=0.3 fall=1
.meas tran turn_off_2a_up trig v(xdrive.inverted_late2) val={vdd/2} fall=1 targ v(dump2a) val=0.3 rise=1
.meas tran overlap_2a_up param='off_2a_up-on_2a_up'
.meas tran ratio_2a_up param='turn_off_2a_up/turn_on_2a_up'
.meas tran on_2a_down trig v(g2) val={vdd/2} fall=1 targ v(dump2a) val=0.3 fall=1
.meas tran off_2a_down trig v(g2) val={vdd/2} fall=1 targ v(pass2a) val=0.3 rise=1
.meas tran turn_on_2a_down trig v(xdrive.xpair2a.off) val={vdd/2} rise=1 targ v(dump2a) val=0.3 fall=1
.meas tran turn_off_2a_down trig v(xdrive.late2) val={vdd/2} fall=1 targ v(pass2a) val=0.3 rise=1
.meas tran overlap_2a_down param='off_2a_down-on_2a_down'
.meas tran ratio_2a_down param='turn_off_2a_down/turn_on_2a_down'
.meas tran on_2b_up trig v(g2) val={vdd/2} rise=1 targ v(pass2b) val=0.3 fall=1
.meas tran off_2b_up trig v(g2) val={vdd/2} rise=1 targ v(dump2b) val=0.3 rise=1
.meas tran turn_on_2b_up trig v(xdrive.on2b) val={vdd/2} rise=1 targ v(pass2b) val=0.3 fall=1
.meas tran turn_off_2b_up trig v(xdrive.inverted_late2) val={vdd/2} fall=1 targ v(dump2b) val=0.3 rise=1
.meas tran overlap_2b_up param='off_2b_up-on_2b_up'
.meas tran ratio_2b_up param='turn_off_2b_up/turn_on_2b_up'
.meas tran on_2b_down trig v(g2) val={vdd/2} fall=1 targ v(dump2b) val=0.3 fall=1
.meas tran off_2b_down trig v(g2) val={vdd/2} fall=1 targ v(pass2b) val=0.3 rise=1
.meas tran turn_on_2b_down trig v(xdrive.xpair2b.off) val={vdd/2} rise=1 targ v(dump2b) val=0.3 fall=1
.meas tran turn_off_2b_down trig v(xdrive.late2) val={vdd/2} fall=1 targ v(pass2b) val=0.3 rise=1
.meas tran overlap_2b_down param='off_2b_down-on_2b_down'
.meas tran ratio_2b_down param='turn_off_2b_down/turn_on_2b_down'
.meas tran on_2c_up trig v(g2) val={vdd/2} rise=1 targ v(pass2c) val=0.3 fall=1
.meas tran off_2c_up trig v(g2) val={vdd/2} rise=1 targ v(dump2c) val=0.3 rise=1
.meas tran turn_on_2c_up trig v(xdrive.on2c) val={vdd/2} rise=1 targ v(pass2c) val=0.3 fall=1
.meas tran turn_off_2c_up trig v(xdrive.inverted_late2) val={vdd/2} fall=1 targ v(dump2c) val=0.3 rise=1
.meas tran overlap_2c_up param='off_2c_up-on_2c_up'
.meas tran ratio_2c_up param='turn_off_2c_up/turn_on_2c_up'
.meas tran on_2c_down trig v(g2) val={vdd/2} fall=1 targ v(dump2c) val=0.3 fall=1
.meas tran off_2c_down trig v(g2) val={vdd/2} fall=1 targ v(pass2c) val=0.3 rise=1
.meas tran turn_on_2c_down trig v(xdrive.xpair2c.off) val={vdd/2} rise=1 targ v(dump2c) val=0.3 fall=1
.meas tran turn_off_2c_down trig v(xdrive.late2) val={vdd/2} fall=1 targ v(pass2c) val=0.3 rise=1
.meas tran overlap_2c_down param='off_2c_down-on_2c_down'
.meas tran ratio_2c_down param='turn_off_2c_down/turn_on_2c_down'
.meas tran on_2d_up trig v(g2) val={vdd/2} rise=1 targ v(pass2d) val=0.3 fall=1
.meas tran off_2d_up trig v(g2) val={vdd/2} rise=1 targ v(dump2d) val=0.3 rise=1
.meas tran turn_on_2d_up trig v(xdrive.on2d) val={vdd/2} rise=1 targ v(pass2d) val=0.3 fall=1
.meas tran turn_off_2d_up trig v(xdrive.inverted_late2) val={vdd/2} fall=1 targ v(dump2d) val=0.3 rise=1
.meas tran overlap_2d_up param='off_2d_up-on_2d_up'
.meas tran ratio_2d_up param='turn_off_2d_up/turn_on_2d_up'
.meas tran on_2d_down trig v(g2) val={vdd/2} fall=1 targ v(dump2d) val=0.3 fall=1
.meas tran off_2d_down trig v(g2) val={vdd/2} fall=1 targ v(pass2d) val=0.3 rise=1
.meas tran turn_on_2d_down trig v(xdrive.xpair2d.off) val={vdd/2} rise=1 targ v(dump2d) val=0.3 fall=1
.meas tran turn_off_2d_down trig v(xdrive.late2) val={vdd/2} fall=1 targ v(pass2d) val=0.3 rise=1
.meas tran overlap_2d_down param='off_2d_down-on_2d_down'
.meas tran ratio_2d_down param='turn_off_2d_down/turn_on_2d_down'

* Each bit's hold releases its turning-off lines after the last slot of every bit
.meas tran release_0_up trig v(g0) val={vdd/2} rise=1 targ v(xdrive.inverted_late0) val={vdd/2} fall=1
.meas tran release_0_down trig v(g0) val={vdd/2} fall=1 targ v(xdrive.late0) val={vdd/2} fall=1
.meas tran release_1_up trig v(g1) val={vdd/2} rise=1 targ v(xdrive.inverted_late1) val={vdd/2} fall=1
.meas tran release_1_down trig v(g1) val={vdd/2} fall=1 targ v(xdrive.late1) val={vdd/2} fall=1
.meas tran release_2_up trig v(g2) val={vdd/2} rise=1 targ v(xdrive.inverted_late2) val={vdd/2} fall=1
.meas tran release_2_down trig v(g2) val={vdd/2} fall=1 targ v(xdrive.late2) val={vdd/2} fall=1

* extremes over the lines and directions
.meas tran on_max param='max(max(max(max(max(max(max(max(max(max(max(max(max(on_0_up,on_0_down),on_1a_up),on_1a_down),on_1b_up),on_1b_down),on_2a_up),on_2a_down),on_2b_up),on_2b_down),on_2c_up),on_2c_down),on_2d_up),on_2d_down)'
.meas tran overlap_min param='min(min(min(min(min(min(min(min(min(min(min(min(min(overlap_0_up,overlap_0_down),overlap_1a_up),overlap_1a_down),overlap_1b_up),overlap_1b_down),overlap_2a_up),overlap_2a_down),overlap_2b_up),overlap_2b_down),overlap_2c_up),overlap_2c_down),overlap_2d_up),overlap_2d_down)'
.meas tran ratio_min param='min(min(min(min(min(min(min(min(min(min(min(min(min(ratio_0_up,ratio_0_down),ratio_1a_up),ratio_1a_down),ratio_1b_up),ratio_1b_down),ratio_2a_up),ratio_2a_down),ratio_2b_up),ratio_2b_down),ratio_2c_up),ratio_2c_down),ratio_2d_up),ratio_2d_down)'
.meas tran turn_on_max param='max(max(max(max(max(max(max(max(max(max(max(max(max(turn_on_0_up,turn_on_0_down),turn_on_1a_up),turn_on_1a_down),turn_on_1b_up),turn_on_1b_down),turn_on_2a_up),turn_on_2a_down),turn_on_2b_up),turn_on_2b_down),turn_on_2c_up),turn_on_2c_down),turn_on_2d_up),turn_on_2d_down)'
.meas tran release_min param='min(min(min(min(min(release_0_up,release_0_down),release_1_up),release_1_down),release_2_up),release_2_down)'
.meas tran hold_margin param='release_min-on_max'
.end
