* Datasheet: output noise spectrum at the +12 dB code with every device's share
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
set numdgt=12

* gain from the source, for referring the output noise to the input
ac dec 10 1meg 1g
let gain = abs(v(outp)-v(outn)) / abs(v(srcp)-v(srcn))
wrdata ds_noise_gain gain

* every generator's share at the output, in a raw file because generator names repeat
noise v(outp,outn) vinp dec 10 1meg 1g 1
setplot noise1
write ds_noise.raw all
.endc
.end
