* Powered down: supply current with en low, from a transient, reference and replica DC still applied
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane
vinp srcp 0 dc 0
vinn srcn 0 dc 0
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

* en through the pin's driver impedance, falling after the amplifier has settled
ven en_drive 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 201n 0)
ren en_drive en 50

.save i(vsup) v(repp) v(outp) v(inp) v(ibias)
.tran 1n 3u 0 5n

* the last microsecond, long after the bias lines have discharged
.meas tran off_supply avg i(vsup) from=2u to=3u
.meas tran off_supply_ua param='-1e6*off_supply'
.meas tran off_repp_v avg v(repp) from=2u to=3u
.meas tran off_outp_v avg v(outp) from=2u to=3u
.meas tran off_inp_v avg v(inp) from=2u to=3u
.meas tran off_ibias_v avg v(ibias) from=2u to=3u
.end
