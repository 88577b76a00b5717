* Bandwidth at the +12 dB code, 50 ohm source, 1 pF differential load
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}

.control
ac dec 40 1meg 3g
let h = db(v(outp)-v(outn)) - db(v(srcp)-v(srcn))
meas ac h_1m_db find h at=1meg
let target = h_1m_db - 3
meas ac bw_12 when h=$&target fall=1
meas ac peak_db max h
let bw_12_mhz = bw_12/1e6
let peaking = peak_db - h_1m_db
echo "bw_12_mhz = $&bw_12_mhz"
echo "peaking_db = $&peaking"
.endc
.end
