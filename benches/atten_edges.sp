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

* one bit at a time, up and down, 2 us apart
vg0 g0 0 pwl(0 0 0.1u 0 0.101u {vdd} 2.1u {vdd} 2.101u 0)
vg1 g1 0 pwl(0 0 4.1u 0 4.101u {vdd} 6.1u {vdd} 6.101u 0)
vg2 g2 0 pwl(0 0 8.1u 0 8.101u {vdd} 10.1u {vdd} 10.101u 0)

xdrive vdd 0 g0 g1 g2 pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten_drive
xdut vdd 0 dp dn fp fn pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten

.save v(g0) v(g1) v(g2) v(pass0) v(dump0) v(pass1) v(dump1) v(pass2) v(dump2)
.tran 0.5n 12.1u

* Every time runs from the code pin crossing vdd/2, so the overlap is the
* difference of the two times of one step.
.meas tran fall_g0_up trig v(g0) val={vdd/2} rise=1 targ v(pass0) val=0.3 fall=1
.meas tran rise_g0_up trig v(g0) val={vdd/2} rise=1 targ v(dump0) val=0.3 rise=1
.meas tran fall_g0_down trig v(g0) val={vdd/2} fall=1 targ v(dump0) val=0.3 fall=1
.meas tran rise_g0_down trig v(g0) val={vdd/2} fall=1 targ v(pass0) val=0.3 rise=1
.meas tran fall_g1_up trig v(g1) val={vdd/2} rise=1 targ v(pass1) val=0.3 fall=1
.meas tran rise_g1_up trig v(g1) val={vdd/2} rise=1 targ v(dump1) val=0.3 rise=1
.meas tran fall_g1_down trig v(g1) val={vdd/2} fall=1 targ v(dump1) val=0.3 fall=1
.meas tran rise_g1_down trig v(g1) val={vdd/2} fall=1 targ v(pass1) val=0.3 rise=1
.meas tran fall_g2_up trig v(g2) val={vdd/2} rise=1 targ v(pass2) val=0.3 fall=1
.meas tran rise_g2_up trig v(g2) val={vdd/2} rise=1 targ v(dump2) val=0.3 rise=1
.meas tran fall_g2_down trig v(g2) val={vdd/2} fall=1 targ v(dump2) val=0.3 fall=1
.meas tran rise_g2_down trig v(g2) val={vdd/2} fall=1 targ v(pass2) val=0.3 rise=1

.meas tran ratio_g0_up param='rise_g0_up/fall_g0_up'
.meas tran ratio_g0_down param='rise_g0_down/fall_g0_down'
.meas tran ratio_g1_up param='rise_g1_up/fall_g1_up'
.meas tran ratio_g1_down param='rise_g1_down/fall_g1_down'
.meas tran ratio_g2_up param='rise_g2_up/fall_g2_up'
.meas tran ratio_g2_down param='rise_g2_down/fall_g2_down'

.meas tran overlap_g0_up param='rise_g0_up-fall_g0_up'
.meas tran overlap_g0_down param='rise_g0_down-fall_g0_down'
.meas tran overlap_g1_up param='rise_g1_up-fall_g1_up'
.meas tran overlap_g1_down param='rise_g1_down-fall_g1_down'
.meas tran overlap_g2_up param='rise_g2_up-fall_g2_up'
.meas tran overlap_g2_down param='rise_g2_down-fall_g2_down'

.meas tran ratio_min param='min(min(min(ratio_g0_up,ratio_g0_down),min(ratio_g1_up,ratio_g1_down)),min(ratio_g2_up,ratio_g2_down))'
.meas tran fall_max param='max(max(max(fall_g0_up,fall_g0_down),max(fall_g1_up,fall_g1_down)),max(fall_g2_up,fall_g2_down))'
