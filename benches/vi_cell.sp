* litvane_vi on its extracted layout, in the amplifier: THD of its differential drain current, 2 Vpp at 15.625 MHz
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu

* The leaf cells as the top cell litvane connects them, at the 0 dB code, with an ammeter
* on each V/I drain. The well junctions are the top cell's and must follow it.
xbias vdd 0 ibias en sp sn dp dn repn repp vcg vbf inp inn outp outn lp ln litvane_bias
xvi 0 inp inn sp sn vi_p vi_n litvane_vi
vmeter_p vi_p dp 0
vmeter_n vi_n dn 0
xdrive vdd 0 g0 g1 g2 pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten_drive
xatten vdd 0 dp dn repn repp pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten
xsum 0 vcg repn repp lp ln litvane_sum
xload vdd 0 lp ln litvane_load
xsf vdd 0 vbf lp ln outp outn litvane_sf
xwell_dp dp 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_dn dn 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_sn sn 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_sp sp 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_outp outp 0 ddnwpsub w=20.62u l=19.22u
xwell_outn outn 0 ddnwpsub w=20.62u l=19.22u

* hybrid output through the coupling capacitors, 2 Vpp differential
vinp srcp 0 dc 0 sin(0 0.5 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.5 15.625meg)
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.save v(inp) v(inn) v(sp) v(dp) i(vmeter_p) i(vmeter_n)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let drain_ma = 1e3 * i(vmeter_p)
let source_v = v(sp)
let drain_v = v(dp)
echo "drain_ma = $&drain_ma"
echo "source_v = $&source_v"
echo "drain_v = $&drain_v"

* three periods to settle, one to measure, at 0.1 ns: a 0.2 ns step moves this figure by several times
* its numerical noise (design note "Cost of the THD transients and the planted faults")
tran 0.1n 256n 0 0.1n
let idiff = i(vmeter_p) - i(vmeter_n)
let vin = v(inp) - v(inn)
wrdata vi_cell_tone.txt vin idiff
.endc
.end
