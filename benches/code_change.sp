* Gain code changes under a 15.625 MHz tone, against runs held at the new code
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

* a quarter of full scale, so that +12 dB stays inside the output range
vinp srcp 0 dc 0 sin(0 0.125 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.125 15.625meg)
ven en 0 dc {vdd}

* Code pins through 50 ohm with 1 ns edges. The code is {first} until 128 ns, {second}
* until 320 ns, then {third}. Both changes fall on a rising zero crossing of the input. With
* ahead=1 g2 leaves the first code skew early, and with late=1 it leaves the second code skew late.
* skew is the largest skew between code pins that the pin table allows.
.func bit(code, n) {floor(code / 2**n) - 2 * floor(code / 2**(n + 1))}
.param first=7 second=0 third=7 skew=0.5n ahead=0 late=0
vcode0 code0 0 pwl(0 {vdd*bit(first, 0)} 128n {vdd*bit(first, 0)} 129n {vdd*bit(second, 0)}
+ 320n {vdd*bit(second, 0)} 321n {vdd*bit(third, 0)})
vcode1 code1 0 pwl(0 {vdd*bit(first, 1)} 128n {vdd*bit(first, 1)} 129n {vdd*bit(second, 1)}
+ 320n {vdd*bit(second, 1)} 321n {vdd*bit(third, 1)})
vcode2 code2 0 pwl(0 {vdd*bit(first, 2)} {128n - ahead*skew} {vdd*bit(first, 2)}
+ {129n - ahead*skew} {vdd*bit(second, 2)} {320n + late*skew} {vdd*bit(second, 2)}
+ {321n + late*skew} {vdd*bit(third, 2)})
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50

.save v(vdd) v(outp) v(outn) v(g0) v(g1) v(g2)
.save v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
.save v(xdut.pass0) v(xdut.dump0) v(xdut.pass1a) v(xdut.dump1a) v(xdut.pass1b) v(xdut.dump1b)
.save v(xdut.pass2a) v(xdut.dump2a) v(xdut.pass2b) v(xdut.dump2b) v(xdut.pass2c) v(xdut.dump2c)
.save v(xdut.pass2d) v(xdut.dump2d)
.save v(xdut.xdrive.late0) v(xdut.xdrive.late1) v(xdut.xdrive.late2)
.save v(xdut.xdrive.inverted_late0) v(xdut.xdrive.inverted_late1) v(xdut.xdrive.inverted_late2)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* 111 to 000 and back
alterparam first=7
alterparam second=0
alterparam third=7
reset
tran 0.2n 512n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_111000.txt vout v(vdd) v(outp) v(outn) v(g0) v(g1) v(g2)
+ v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
+ v(xdut.pass0) v(xdut.dump0) v(xdut.pass1a) v(xdut.dump1a) v(xdut.pass1b) v(xdut.dump1b)
+ v(xdut.pass2a) v(xdut.dump2a) v(xdut.pass2b) v(xdut.dump2b) v(xdut.pass2c) v(xdut.dump2c)
+ v(xdut.pass2d) v(xdut.dump2d)
+ v(xdut.xdrive.late0) v(xdut.xdrive.late1) v(xdut.xdrive.late2)
+ v(xdut.xdrive.inverted_late0) v(xdut.xdrive.inverted_late1) v(xdut.xdrive.inverted_late2)

* 001 to 011 and back
alterparam first=1
alterparam second=3
alterparam third=1
reset
tran 0.2n 512n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_001011.txt vout v(vdd) v(outp) v(outn) v(g0) v(g1) v(g2)
+ v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
+ v(xdut.pass0) v(xdut.dump0) v(xdut.pass1a) v(xdut.dump1a) v(xdut.pass1b) v(xdut.dump1b)
+ v(xdut.pass2a) v(xdut.dump2a) v(xdut.pass2b) v(xdut.dump2b) v(xdut.pass2c) v(xdut.dump2c)
+ v(xdut.pass2d) v(xdut.dump2d)
+ v(xdut.xdrive.late0) v(xdut.xdrive.late1) v(xdut.xdrive.late2)
+ v(xdut.xdrive.inverted_late0) v(xdut.xdrive.inverted_late1) v(xdut.xdrive.inverted_late2)

* 011 to 100 and back, one bit up while two go down
alterparam first=3
alterparam second=4
alterparam third=3
reset
tran 0.2n 512n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_011100.txt vout v(vdd) v(outp) v(outn) v(g0) v(g1) v(g2)
+ v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
+ v(xdut.pass0) v(xdut.dump0) v(xdut.pass1a) v(xdut.dump1a) v(xdut.pass1b) v(xdut.dump1b)
+ v(xdut.pass2a) v(xdut.dump2a) v(xdut.pass2b) v(xdut.dump2b) v(xdut.pass2c) v(xdut.dump2c)
+ v(xdut.pass2d) v(xdut.dump2d)
+ v(xdut.xdrive.late0) v(xdut.xdrive.late1) v(xdut.xdrive.late2)
+ v(xdut.xdrive.inverted_late0) v(xdut.xdrive.inverted_late1) v(xdut.xdrive.inverted_late2)

* the same with g2 skew ahead of the others, then skew behind
alterparam ahead=1
alterparam late=1
reset
tran 0.2n 512n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_011100_skew.txt vout v(vdd) v(outp) v(outn) v(g0) v(g1) v(g2)
+ v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
+ v(xdut.pass0) v(xdut.dump0) v(xdut.pass1a) v(xdut.dump1a) v(xdut.pass1b) v(xdut.dump1b)
+ v(xdut.pass2a) v(xdut.dump2a) v(xdut.pass2b) v(xdut.dump2b) v(xdut.pass2c) v(xdut.dump2c)
+ v(xdut.pass2d) v(xdut.dump2d)
+ v(xdut.xdrive.late0) v(xdut.xdrive.late1) v(xdut.xdrive.late2)
+ v(xdut.xdrive.inverted_late0) v(xdut.xdrive.inverted_late1) v(xdut.xdrive.inverted_late2)

* Held runs, two tone periods each: one to settle, and one that the post tiles through the
* interval after a change. Every change falls on a rising zero crossing, a whole number of
* periods from the start.
alterparam ahead=0
alterparam late=0
alterparam first=0
alterparam second=0
alterparam third=0
reset
tran 0.2n 128n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_held_000.txt vout

alterparam first=1
alterparam second=1
alterparam third=1
reset
tran 0.2n 128n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_held_001.txt vout

alterparam first=3
alterparam second=3
alterparam third=3
reset
tran 0.2n 128n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_held_011.txt vout

alterparam first=4
alterparam second=4
alterparam third=4
reset
tran 0.2n 128n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_held_100.txt vout

alterparam first=7
alterparam second=7
alterparam third=7
reset
tran 0.2n 128n 0 0.2n
let vout = v(outp) - v(outn)
wrdata code_change_held_111.txt vout
.endc
.end
