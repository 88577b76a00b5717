* Datasheet: distortion at the 0 dB code and 15.625 MHz, vpp differential peak-to-peak at the source
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 sin(0 {vpp/4} 15.625meg)
vinn srcn 0 dc 0 sin(0 {-vpp/4} 15.625meg)
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0
.param vpp=2

.save v(outp) v(outn) v(inp) v(inn)
.control
* three periods to settle, eight to measure, as the thd bench
tran 0.1n 704n 0 0.1n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata thd.txt vout vin
.endc
.end
