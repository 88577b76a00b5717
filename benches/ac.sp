* Bandwidth at the +12 dB code, 50 ohm source, 1 pF differential load
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}

.save v(outp) v(outn) v(srcp) v(srcn) v(repp) v(repn) v(xdut.lp) v(xdut.ln)
.control
ac dec 40 1meg 10g
let h = db(v(outp)-v(outn)) - db(v(srcp)-v(srcn))
meas ac h_1m_db find h at=1meg
let target = h_1m_db - 3
meas ac bw_12 when h=$&target fall=1
meas ac peak_db max h
let bw_12_mhz = bw_12/1e6
let peaking = peak_db - h_1m_db
echo "bw_12_mhz = $&bw_12_mhz"
echo "peaking_db = $&peaking"

* pole budget: source to fold nodes, fold to load nodes, load nodes to output
let hfold = db(v(repn)-v(repp)) - db(v(srcp)-v(srcn))
let hload = db(v(xdut.lp)-v(xdut.ln)) - db(v(repn)-v(repp))
let hfollow = db(v(outp)-v(outn)) - db(v(xdut.lp)-v(xdut.ln))
meas ac hfold_1m find hfold at=1meg
meas ac hload_1m find hload at=1meg
meas ac hfollow_1m find hfollow at=1meg
let fold_target = hfold_1m - 3
let load_target = hload_1m - 3
let follow_target = hfollow_1m - 3
meas ac bw_fold when hfold=$&fold_target fall=1
meas ac bw_load when hload=$&load_target fall=1
meas ac bw_follow when hfollow=$&follow_target fall=1
let bw_fold_mhz = bw_fold/1e6
let bw_load_mhz = bw_load/1e6
let bw_follower_mhz = bw_follow/1e6
echo "bw_fold_mhz = $&bw_fold_mhz"
echo "bw_load_mhz = $&bw_load_mhz"
echo "bw_follower_mhz = $&bw_follower_mhz"
.endc
.end
