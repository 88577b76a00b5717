* Datasheet: powered down (en low), reference current and replica DC current still applied
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane
vinp srcp 0 dc 0
vinn srcn 0 dc 0
ven en 0 0
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.control
op
let off_supply_ua = -1e6 * i(vsup)
echo "off_supply_ua = $&off_supply_ua"
echo "off_repp_v = $&v(repp)"
echo "off_outp_v = $&v(outp)"
echo "off_inp_v = $&v(inp)"
echo "off_ibias_v = $&v(ibias)"
.endc
.end
