* Gain at 1 MHz for all eight gain codes
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd*bit0}
vg1 g1 0 {vdd*bit1}
vg2 g2 0 {vdd*bit2}
.param bit0=0 bit1=0 bit2=0

.control
set numdgt=8

* code g2 g1 g0, gains against the input pins
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0=$b0
      alterparam bit1=$b1
      alterparam bit2=$b2
      reset
      ac lin 1 1meg 1meg
      let g = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
      let gpoint = real(g)
      set gain_c$b2$b1$b0 = "$&gpoint"
      echo "gain_c$b2$b1{$b0}_db = $&gpoint"
    end
  end
end

* the four main codes
let step_m6_0 = $gain_c001 - $gain_c000
let step_0_6 = $gain_c011 - $gain_c001
let step_6_12 = $gain_c111 - $gain_c011
echo "gain_m6_db = $gain_c000"
echo "gain_0_db = $gain_c001"
echo "gain_6_db = $gain_c011"
echo "gain_12_db = $gain_c111"
echo "step_m6_0_db = $&step_m6_0"
echo "step_0_6_db = $&step_0_6"
echo "step_6_12_db = $&step_6_12"
.endc
.end
