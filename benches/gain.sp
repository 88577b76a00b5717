* Gain at 1 MHz for the four main codes
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd*bit0}
vg1 g1 0 {vdd*bit1}
vg2 g2 0 {vdd*bit2}
.param bit0=0 bit1=0 bit2=0

.control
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

* gains against the input pins
let gain_0 = $gain_0
let step_m6_0 = $gain_0 - $gain_m6
let step_0_6 = $gain_6 - $gain_0
let step_6_12 = $gain_12 - $gain_6
echo "gain_m6_db = $gain_m6"
echo "gain_0_db = $gain_0"
echo "gain_6_db = $gain_6"
echo "gain_12_db = $gain_12"
echo "step_m6_0_db = $&step_m6_0"
echo "step_0_6_db = $&step_0_6"
echo "step_6_12_db = $&step_6_12"
.endc
.end
