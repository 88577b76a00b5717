* Datasheet: gain code 111 to 000 and back under a quarter-scale 15.625 MHz tone, against runs held at each code
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 sin(0 0.125 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.125 15.625meg)
ven en 0 dc {vdd}

* The code is {first} until 512 ns, {second} until 1024 ns, then {third}. Both changes fall
* on a rising zero crossing of the input, eight tone periods apart.
* code pins through 50 ohm with 1 ns edges
vcode0 code0 0 pwl(0 {vdd*first} 512n {vdd*first} 513n {vdd*second} 1024n {vdd*second} 1025n {vdd*third})
vcode1 code1 0 pwl(0 {vdd*first} 512n {vdd*first} 513n {vdd*second} 1024n {vdd*second} 1025n {vdd*third})
vcode2 code2 0 pwl(0 {vdd*first} 512n {vdd*first} 513n {vdd*second} 1024n {vdd*second} 1025n {vdd*third})
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50
.param first=1 second=0 third=1

.save v(outp) v(outn) v(g0)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 0.1n 1536n 0 0.1n
let vout = v(outp) - v(outn)
let code = v(g0)
wrdata ds_code_changes vout code

* references, each held at the code it changes to
alterparam first=0
alterparam second=0
alterparam third=0
reset
tran 0.1n 1024n 0 0.1n
let vout = v(outp) - v(outn)
wrdata ds_code_held_000 vout

alterparam first=1
alterparam second=1
alterparam third=1
reset
tran 0.1n 1536n 0 0.1n
let vout = v(outp) - v(outn)
wrdata ds_code_held_111 vout
.endc
.end
