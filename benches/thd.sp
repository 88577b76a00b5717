* THD at the 0 dB code, 2 Vpp differential at 15.625 MHz
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 sin(0 0.5 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.5 15.625meg)
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.save v(outp) v(outn) v(inp) v(inn)
.control
* three periods to settle, one to measure, at a 0.2 ns step (design note "Cost of the THD transients and the planted faults")
tran 0.2n 256n 0 0.2n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata thd.txt vout vin
.endc
.end
