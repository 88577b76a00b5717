* litvane_sf on its extracted layout, in the amplifier: the followers' response at the +12 dB code
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}

.save v(outp) v(outn) v(xdut.lp) v(xdut.ln)
.control
set numdgt=6
op
let out_cm = (v(outp) + v(outn)) / 2
let shift = out_cm - (v(xdut.lp) + v(xdut.ln)) / 2
echo "out_cm_v = $&out_cm"
echo "level_shift_v = $&shift"

* followers alone: load nodes to outputs, driven from the source through the real path
ac dec 40 1meg 10g
let hfollow = db(v(outp) - v(outn)) - db(v(xdut.lp) - v(xdut.ln))
meas ac follower_gain_db find hfollow at=1meg
let target = follower_gain_db - 3
meas ac bw_follower when hfollow=$&target fall=1
let bw_follower_mhz = bw_follower / 1e6
echo "bw_follower_mhz = $&bw_follower_mhz"
.endc
.end
