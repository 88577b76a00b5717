* Gain code changes under a 15.625 MHz tone, against runs held at each new code
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

* a quarter of full scale, so that +12 dB stays inside the output range
vinp srcp 0 dc 0 sin(0 0.125 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.125 15.625meg)
ven en 0 dc {vdd}

* Code sequence 111 000 111 001 011 001. The changes are 24 tone periods
* apart and start on a rising zero crossing of the input, so every change sees
* the same phase.
vseq0 seq0 0 pwl(0 {vdd} 1.536u {vdd} 1.537u 0 3.072u 0 3.073u {vdd})
vseq1 seq1 0 pwl(0 {vdd} 1.536u {vdd} 1.537u 0 3.072u 0 3.073u {vdd} 4.608u {vdd} 4.609u 0
+ 6.144u 0 6.145u {vdd} 7.68u {vdd} 7.681u 0)
vseq2 seq2 0 pwl(0 {vdd} 1.536u {vdd} 1.537u 0 3.072u 0 3.073u {vdd} 4.608u {vdd} 4.609u 0)

* the reference runs hold the code pins at hold2 hold1 hold0 instead
bg0 g0 0 v = {sequence} * v(seq0) + {(1 - sequence) * vdd * hold0}
bg1 g1 0 v = {sequence} * v(seq1) + {(1 - sequence) * vdd * hold1}
bg2 g2 0 v = {sequence} * v(seq2) + {(1 - sequence) * vdd * hold2}
.param sequence=1 hold0=0 hold1=0 hold2=0

.save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(g0) v(g1) v(g2)
.save v(xdut.pass0) v(xdut.dump0) v(xdut.pass1) v(xdut.dump1)
.save v(xdut.pass2) v(xdut.dump2)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 0.1n 9.216u 0 0.1n
let vout = v(outp) - v(outn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let g0 = v(g0)
let g1 = v(g1)
let g2 = v(g2)
let pass0 = v(xdut.pass0)
let dump0 = v(xdut.dump0)
let pass1 = v(xdut.pass1)
let dump1 = v(xdut.dump1)
let pass2 = v(xdut.pass2)
let dump2 = v(xdut.dump2)
wrdata code_change.txt vout dp dn g0 g1 g2 pass0 dump0 pass1 dump1 pass2 dump2

* each reference runs to the end of the interval that follows its change
alterparam sequence=0
alterparam hold0=0
alterparam hold1=0
alterparam hold2=0
reset
tran 0.1n 3.072u 0 0.1n
let vout = v(outp) - v(outn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
wrdata code_change_000.txt vout dp dn

alterparam hold0=1
alterparam hold1=1
alterparam hold2=1
reset
tran 0.1n 4.608u 0 0.1n
let vout = v(outp) - v(outn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
wrdata code_change_111.txt vout dp dn

alterparam hold0=1
alterparam hold1=1
alterparam hold2=0
reset
tran 0.1n 7.68u 0 0.1n
let vout = v(outp) - v(outn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
wrdata code_change_011.txt vout dp dn

alterparam hold0=1
alterparam hold1=0
alterparam hold2=0
reset
tran 0.1n 9.216u 0 0.1n
let vout = v(outp) - v(outn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
wrdata code_change_001.txt vout dp dn
.endc
.end
