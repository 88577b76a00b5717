* litvane_load on its extracted layout, in the amplifier: differential current swept up and back past full scale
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

* The differential current reaches the load through the real summing stage. The source takes
* its value out of repp and returns it into repn, on top of the replica DAC's 100 uA per pin.
* The summing stage passes it on crossed, so the differential current drawn from the load
* (ln less lp) is twice that value.
idiff repp nprobe dc 0
vprobe nprobe repn dc 0

* Two DC sweeps, 0.6 mA each way, 2 uA a point; each point starts from the last solution,
* so a latch shows as a jump between them.
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
dc idiff -0.3m 0.3m 2u
let current = 2 * i(vprobe)
let vload = v(xdut.lp) - v(xdut.ln)
wrdata load_up.txt current vload
dc idiff 0.3m -0.3m -2u
let current = 2 * i(vprobe)
let vload = v(xdut.lp) - v(xdut.ln)
wrdata load_down.txt current vload
.endc
.end
