* litvane_atten among its real neighbours: fold-current split per gain code and the three 6 dB steps
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu

* the top cell's wiring, with ammeters on the array's drain and fold pins (fp is repn, fn is repp)
xbias vdd 0 ibias en sp sn dp dn repn repp vcg vbf inp inn outp outn lp ln litvane_bias
xvi 0 inp inn sp sn drain_p drain_n litvane_vi
xdrive vdd 0 g0 g1 g2 pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten_drive
xdut vdd 0 dp dn fold_p fold_n pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten
xsum 0 vcg repn repp lp ln litvane_sum
xload vdd 0 lp ln litvane_load
xsf vdd 0 vbf lp ln outp outn litvane_sf
* the top cell's n-well junctions, which no extraction holds; they must follow the top cell
xwell_dp dp 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_dn dn 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_sn sn 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_sp sp 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_outp outp 0 ddnwpsub w=20.62u l=19.22u
xwell_outn outn 0 ddnwpsub w=20.62u l=19.22u
vmeter_dp drain_p dp 0
vmeter_dn drain_n dn 0
vmeter_fp fold_p repn 0
vmeter_fn fold_n repp 0
ven en 0 dc {vdd}

* Codes 000, 001, 011 and 111 for 1 us each, on the code pins through 50 ohm with 1 ns
* edges. In each window the hybrid steps by 0.5 V differential from 0.6 us to 1.0 us.
vcode0 code0 0 pwl(0 0 1u 0 1.001u {vdd})
vcode1 code1 0 pwl(0 0 2u 0 2.001u {vdd})
vcode2 code2 0 pwl(0 0 3u 0 3.001u {vdd})
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50
vinp srcp 0 pwl(0 0 0.6u 0 0.601u 0.25 1u 0.25 1.001u 0 1.6u 0 1.601u 0.25 2u 0.25 2.001u 0
+ 2.6u 0 2.601u 0.25 3u 0.25 3.001u 0 3.6u 0 3.601u 0.25)
vinn srcn 0 pwl(0 0 0.6u 0 0.601u -0.25 1u -0.25 1.001u 0 1.6u 0 1.601u -0.25 2u -0.25 2.001u 0
+ 2.6u 0 2.601u -0.25 3u -0.25 3.001u 0 3.6u 0 3.601u -0.25)

.control
set numdgt=6
save i(vmeter_dp) i(vmeter_dn) i(vmeter_fp) i(vmeter_fn) v(dp)
tran 1n 4u
linearize

* share = change of the fold difference over the change of the drain difference, each
* sampled 0.55 us (settled at the new code) and 0.95 us (stepped) into its window
let step = time[1] - time[0]
let fold_difference = i(vmeter_fp) - i(vmeter_fn)
let drain_difference = i(vmeter_dp) - i(vmeter_dn)
let window = 0
foreach code 000 001 011 111
  let balanced = floor((window*1u + 0.55u)/step + 0.5)
  let stepped = floor((window*1u + 0.95u)/step + 0.5)
  let drain_step = drain_difference[stepped] - drain_difference[balanced]
  let share = (fold_difference[stepped] - fold_difference[balanced])/drain_step
  let gain = 20*log10(share)
  let drain = v(dp)[balanced]
  let drain_step_ma = 1e3*drain_step
  echo "share_c$code = $&share"
  echo "split_c{$code}_db = $&gain"
  echo "drain_step_c{$code}_ma = $&drain_step_ma"
  echo "vdp_c$code = $&drain"
  set gain_$code = $&gain
  let window = window + 1
end

let step_m6_0 = $gain_001 - $gain_000
let step_0_6 = $gain_011 - $gain_001
let step_6_12 = $gain_111 - $gain_011
echo "step_m6_0_db = $&step_m6_0"
echo "step_0_6_db = $&step_0_6"
echo "step_6_12_db = $&step_6_12"

* every value printed as step_db is judged
echo "step_db = $&step_m6_0"
echo "step_db = $&step_0_6"
echo "step_db = $&step_6_12"
.endc
.end
