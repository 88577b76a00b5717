* I/V load with summing stage and followers, differential current swept up and back past full scale
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0
vinn srcn 0 dc 0
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

* 0.4 mA differential is full scale at the load; the sweep reaches 0.6 mA each way in 20 us, slow enough that the lag of the poles stays far below 1 mV
isweepp 0 repp pwl(0 -0.3m 20u 0.3m 40u -0.3m)
isweepn 0 repn pwl(0 0.3m 20u -0.3m 40u 0.3m)

.save v(outp) v(outn) v(xdut.lp) v(xdut.ln) i(vsup)
.control
tran 10n 40u 0 10n
let idiff = 0.6m - abs(time - 20u) * 0.6m / 10u
let vout = v(outp) - v(outn)
let vload = v(xdut.lp) - v(xdut.ln)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata load_dc.txt idiff vout vload
.endc
.end
