* V/I alone: slow triangle past 1 V peak at code 111, then its THD at the 0 dB code
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

* The triangle starts at zero so that the coupling capacitors stay near their
* operating point. It peaks at 1.42 V differential at the source, which leaves
* at least 1.4 V at the pins after the 50 ohm sources and the coupling drift.
vtrip srcp tonep pwl(0 0 2.5u {triangle} 7.5u {-triangle} 12.5u {triangle})
vtrin srcn tonen pwl(0 0 2.5u {-triangle} 7.5u {triangle} 12.5u {-triangle})
vtonep tonep 0 dc 0 sin(0 {tone} 15.625meg)
vtonen tonen 0 dc 0 sin(0 {-tone} 15.625meg)
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd*bit1}
vg2 g2 0 {vdd*bit2}
.param triangle=0 tone=0 bit1=0 bit2=0

.save v(inp) v(inn) @n.xdut.xvi.xmi1.nsg13_hv_pmos[ids] @n.xdut.xvi.xmi2.nsg13_hv_pmos[ids]
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* transfer at code 111
alterparam triangle=0.71
alterparam bit1=1
alterparam bit2=1
reset
tran 5n 12.5u 0 5n
* PSP reports a PMOS source-to-drain current as positive ids. xmi2 feeds dp and xmi1 feeds dn.
let idiff = @n.xdut.xvi.xmi2.nsg13_hv_pmos[ids] - @n.xdut.xvi.xmi1.nsg13_hv_pmos[ids]
let vin = v(inp) - v(inn)
wrdata vi_dc_transfer.txt vin idiff

* tone at the 0 dB code, three periods to settle, eight to measure
alterparam triangle=0
alterparam tone=0.5
alterparam bit1=0
alterparam bit2=0
reset
tran 0.1n 704n 0 0.1n
let idiff = @n.xdut.xvi.xmi2.nsg13_hv_pmos[ids] - @n.xdut.xvi.xmi1.nsg13_hv_pmos[ids]
let vin = v(inp) - v(inn)
wrdata vi_dc_tone.txt vin idiff
.endc
.end
