* Mismatch sample: the three gain steps and THD in one run
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5 sin(0 {0.5*tone} 15.625meg)
vinn srcn 0 dc 0 ac -0.5 sin(0 {-0.5*tone} 15.625meg)
ven en 0 {vdd}
vg0 g0 0 {vdd*bit0}
vg1 g1 0 {vdd*bit1}
vg2 g2 0 {vdd*bit2}
.param bit0=0 bit1=0 bit2=0 tone=0

.save v(outp) v(outn) v(inp) v(inn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
reset
ac lin 1 1meg 1meg
let g = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let gpoint = real(g)
set gain_m6 = "$&gpoint"

alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
reset
ac lin 1 1meg 1meg
let g = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let gpoint = real(g)
set gain_0 = "$&gpoint"

alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
reset
ac lin 1 1meg 1meg
let g = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let gpoint = real(g)
set gain_6 = "$&gpoint"

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
ac lin 1 1meg 1meg
let g = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let gpoint = real(g)
set gain_12 = "$&gpoint"

echo "gain_m6_db = $gain_m6"
echo "gain_0_db = $gain_0"
echo "gain_6_db = $gain_6"
echo "gain_12_db = $gain_12"

* THD at the 0 dB code, as the thd bench
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam tone=1
reset
* three periods to settle, one to measure, at a 0.2 ns step (design note "Cost of the THD transients and the planted faults")
tran 0.2n 256n 0 0.2n
let vout = v(outp) - v(outn)
wrdata mc_thd.txt vout
.endc
.end
