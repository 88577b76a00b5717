* Enable off and on again with the replica current flowing, quiet input, 0 dB code
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 0
vinn srcn 0 0
* en through the pin's driver impedance
ven en_drive 0 dc {vdd} pwl(0 {vdd} 50n {vdd} 51n 0 1.05u 0 1.051u {vdd})
ren en_drive en 50
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.save v(en) v(outp) v(outn) v(repp) v(repn) i(vsup)
* The tail currents are read as the drop across their degeneration resistors, since the bias cell's
* extraction renames its devices but keeps these nodes.
.save v(vdd) v(xdut.xbias.ntailp) v(xdut.xbias.ntailn)
.control
tran 0.5n 2.55u 0 1n

* supply while disabled, after the fold clamps have settled
meas tran disabled_supply avg i(vsup) from=0.85u to=1.05u
let disabled_supply_ua = -1e6 * disabled_supply
echo "disabled_supply_ua = $&disabled_supply_ua"

set wr_singlescale
set wr_vecnames
set numdgt=12
let en = v(en)
let outp = v(outp)
let outn = v(outn)
let repp = v(repp)
let repn = v(repn)
let tailp = v(vdd) - v(xdut.xbias.ntailp)
let tailn = v(vdd) - v(xdut.xbias.ntailn)
wrdata startup.txt en outp outn repp repn tailp tailn
.endc
.end
