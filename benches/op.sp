* Operating point at the 0 dB code: fold and V/I drain levels, bias lines, sink current
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane
vinp srcp 0 dc 0
vinn srcn 0 dc 0
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0
.control
op
echo "fold_v = $&v(repp)"
echo "drain_v = $&v(xdut.dp)"
echo "vcg_v = $&v(xdut.vcg)"
echo "lp_v = $&v(xdut.lp)"
let isink = 1e3 * @n.xdut.xbias.xmsinkp.nsg13_hv_nmos[ids]
echo "isink_ma = $&isink"
.endc
.end
