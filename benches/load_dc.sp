* I/V load with summing stage and followers, differential current swept up and back past full scale
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0
vinn srcn 0 dc 0
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

* 0.4 mA differential is full scale at the load. The source takes its value out
* of repp and returns it into repn, on top of the replica DAC's 100 uA per pin,
* so the differential current into the port (repp less repn) is minus twice it.
idiff repp nprobe dc 0
vprobe nprobe repn dc 0

* Two DC sweeps, 0.6 mA each way, 2 uA a point; each point starts from the last
* solution, so a latch shows as a jump between them and no sweep lag remains.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc idiff 0.3m -0.3m -2u
let idiff = -2 * i(vprobe)
let vout = v(outp) - v(outn)
let vload = v(xdut.lp) - v(xdut.ln)
wrdata load_dc_up.txt idiff vout vload
dc idiff -0.3m 0.3m 2u
let idiff = -2 * i(vprobe)
let vout = v(outp) - v(outn)
let vload = v(xdut.lp) - v(xdut.ln)
wrdata load_dc_down.txt idiff vout vload
.endc
.end
