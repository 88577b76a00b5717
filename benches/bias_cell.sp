* litvane_bias on its extracted layout, in the amplifier: operating point and 0 dB gain with no input
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.save v(outp) v(outn) v(repp) v(repn) v(inp) v(inn) v(xdut.sp) v(xdut.sn) v(xdut.vcg) v(xdut.vbf) i(vsup)
.control
set numdgt=6
op
* Every drawn pair is meant alike, so the output offset here is the drawing's own, not mismatch.
let offset = abs(v(outp) - v(outn)) * 1000
let fold = (v(repp) + v(repn)) / 2
let fold_gap = abs(v(repp) - v(repn)) * 1000
let tail_gap = abs(v(xdut.sp) - v(xdut.sn)) * 1000
let supply = -i(vsup) * 1000
let input_cm = (v(inp) + v(inn)) / 2
let vcg = v(xdut.vcg)
let vbf = v(xdut.vbf)
echo "offset_mv = $&offset"
echo "fold_v = $&fold"
echo "fold_gap_mv = $&fold_gap"
echo "tail_gap_mv = $&tail_gap"
echo "input_cm_v = $&input_cm"
echo "vcg_v = $&vcg"
echo "vbf_v = $&vbf"
echo "supply_ma = $&supply"

ac lin 1 1meg 1meg
let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let gain = real(g)
echo "gain_0_db = $&gain"
.endc
.end
