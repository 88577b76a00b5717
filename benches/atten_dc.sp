* litvane_atten steering shares, V/I drain voltage and switch saturation per code
.include stimulus.spi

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
* the top cell's n-well junctions on signal nodes
xwell_dp dp 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_dn dn 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_sn sn 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_sp sp 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_outp outp 0 ddnwpsub w=20.62u l=19.22u
xwell_outn outn 0 ddnwpsub w=20.62u l=19.22u
vmeter_p drain_p dp 0
vmeter_n drain_n dn 0
vfold_p fold_p repn 0
vfold_n fold_n repp 0
ven en 0 dc {vdd}

* Codes 000 to 111 for 1 us each, then 000 and 111 again, on the code pins through 50 ohm
* with 1 ns edges. In each of the first eight windows the hybrid steps by 0.5 V differential
* from 0.6 us, and the share is taken from that step so that offsets cancel. The last two
* windows hold the full-scale peak of their code: 1 V differential at 000, which takes one
* V/I drain to about 1.8 mA, and 0.25 V at 111.
vcode0 code0 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0
+ 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd})
vcode1 code1 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0
+ 9u 0 9.001u {vdd})
vcode2 code2 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd})
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50
vinp srcp 0 pwl(0 0
+ 0.6u 0 0.601u 0.25 1u 0.25 1.001u 0 1.6u 0 1.601u 0.25 2u 0.25 2.001u 0
+ 2.6u 0 2.601u 0.25 3u 0.25 3.001u 0 3.6u 0 3.601u 0.25 4u 0.25 4.001u 0
+ 4.6u 0 4.601u 0.25 5u 0.25 5.001u 0 5.6u 0 5.601u 0.25 6u 0.25 6.001u 0
+ 6.6u 0 6.601u 0.25 7u 0.25 7.001u 0 7.6u 0 7.601u 0.25 8u 0.25 8.001u 0.5
+ 9u 0.5 9.001u 0.125)
vinn srcn 0 pwl(0 0
+ 0.6u 0 0.601u -0.25 1u -0.25 1.001u 0 1.6u 0 1.601u -0.25 2u -0.25 2.001u 0
+ 2.6u 0 2.601u -0.25 3u -0.25 3.001u 0 3.6u 0 3.601u -0.25 4u -0.25 4.001u 0
+ 4.6u 0 4.601u -0.25 5u -0.25 5.001u 0 5.6u 0 5.601u -0.25 6u -0.25 6.001u 0
+ 6.6u 0 6.601u -0.25 7u -0.25 7.001u 0 7.6u 0 7.601u -0.25 8u -0.25 8.001u -0.5
+ 9u -0.5 9.001u -0.125)

.control
save v(dp) v(dn) v(repn) i(vmeter_p) i(vmeter_n) i(vfold_p) i(vfold_n)
set switches = ( xpass xdumpp xdumpn )
set units = ( xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 )
foreach unit $units
  foreach switch $switches
    save @n.xdut.{$unit}.{$switch}.nsg13_hv_pmos[vsat] @n.xdut.{$unit}.{$switch}.nsg13_hv_pmos[ids]
  end
end

tran 1n 10u
linearize

* Saturation margin is PSP's own Vds - Vdsat (vsat). A switch carrying under
* 10 uA counts as off, and gets 10 V added so that it drops out of the minimum.
let margin = 10 + 0*time
foreach unit $units
  foreach switch $switches
    let switch_margin = @n.xdut.{$unit}.{$switch}.nsg13_hv_pmos[vsat] + 10*(@n.xdut.{$unit}.{$switch}.nsg13_hv_pmos[ids] lt 10u)
    let margin = (margin + switch_margin - abs(margin - switch_margin))/2
  end
end

* samples 0.55 us (balanced) and 0.95 us (stepped) into each window
let step = time[1] - time[0]
let fold_difference = i(vfold_p) - i(vfold_n)
let drain_difference = i(vmeter_p) - i(vmeter_n)
let balanced = floor(7.55u/step + 0.5)
let stepped = floor(7.95u/step + 0.5)
let share_full = (fold_difference[stepped] - fold_difference[balanced])/(drain_difference[stepped] - drain_difference[balanced])

let window = 0
foreach code 000 001 010 011 100 101 110 111
  let balanced = floor((window*1u + 0.55u)/step + 0.5)
  let stepped = floor((window*1u + 0.95u)/step + 0.5)
  let share = (fold_difference[stepped] - fold_difference[balanced])/(drain_difference[stepped] - drain_difference[balanced])
  let gain = 20*log10(share/share_full)
  let drain = v(dp)[balanced]
  let least = margin[balanced]
  echo "share_c$code = $&share"
  echo "gain_c{$code}_db = $&gain"
  echo "vdp_c$code = $&drain"
  echo "margin_c$code = $&least"
  let window = window + 1
end

* the peaks, with the fold node where the common-gate stage and the sinks put it
let peak_000 = floor(8.95u/step + 0.5)
let peak_111 = floor(9.95u/step + 0.5)
let margin_000 = margin[peak_000]
let margin_111 = margin[peak_111]
let drain = v(dp)[peak_000]
let drain_ma = 1e3*i(vmeter_p)[peak_000]
let fold = v(repn)[peak_000]
echo "margin_peak_c000 = $&margin_000"
echo "margin_peak_c111 = $&margin_111"
echo "vdp_peak = $&drain"
echo "idp_peak_ma = $&drain_ma"
echo "vfp_peak = $&fold"
.endc
.end
