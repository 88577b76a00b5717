* Input-referred noise at 10 MHz, +12 dB code
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

* one differential source: the n side follows the p side inverted
vinp srcp 0 dc 0 ac 0.5
einn srcn 0 srcp 0 -1
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}

.control
ac lin 1 10meg 10meg
let h = abs(v(outp)-v(outn)) / abs(v(srcp)-v(srcn))
let gain_10m = real(h)
set gain = "$&gain_10m"
noise v(outp,outn) vinp lin 1 10meg 10meg
setplot noise1
let vn = onoise_spectrum / $gain
let vn_10m_nv = real(vn) * 1e9
echo "vn_10m_nv = $&vn_10m_nv"
echo "gain_10m = $gain"
.endc
.end
