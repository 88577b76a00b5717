* litvane_atten_drive on its extracted layout, in the amplifier: gate lines over 000 to 111 and back
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

* a quarter of full scale, as in the code-change bench
vinp srcp 0 dc 0 sin(0 0.125 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.125 15.625meg)
ven en 0 dc {vdd}

* code pins through 50 ohm with 1 ns edges: 000, 111 from 64 ns, 000 again from 192 ns
vcode0 code0 0 pwl(0 0 64n 0 65n {vdd} 192n {vdd} 193n 0)
vcode1 code1 0 pwl(0 0 64n 0 65n {vdd} 192n {vdd} 193n 0)
vcode2 code2 0 pwl(0 0 64n 0 65n {vdd} 192n {vdd} 193n 0)
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50

.save v(vdd) v(xdut.pass0) v(xdut.dump0) v(xdut.pass1a) v(xdut.dump1a) v(xdut.pass1b) v(xdut.dump1b)
.save v(xdut.pass2a) v(xdut.dump2a) v(xdut.pass2b) v(xdut.dump2b) v(xdut.pass2c) v(xdut.dump2c)
.save v(xdut.pass2d) v(xdut.dump2d)
.control
set numdgt=6
tran 0.2n 320n 0 0.2n

let line_min = 1e3
let line_max = -1e3
foreach line pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b pass2c dump2c pass2d dump2d
  let low = vecmin(v(xdut.$line))
  let high = vecmax(v(xdut.$line) - v(vdd))
  echo "line_min_{$line}_v = $&low"
  if low < line_min
    let line_min = low
  end
  if high > line_max
    let line_max = high
  end
end
echo "line_max_over_vdd_v = $&line_max"
echo "line_min_v = $&line_min"
.endc
.end
