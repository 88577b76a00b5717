* litvane_atten steering shares, V/I drain voltage and switch saturation per code

.include "../cells/litvane_atten.spice"
.include "../cells/litvane_atten_drive.spice"

vsupply vdd 0 {vdd}

* Bench current sources into the V/I drains. Each code gets 1 us: balanced
* 1.0 mA per side, then from 0.6 us a +-0.4 mA differential step, from which
* the share is taken so that offsets cancel. The last two windows (codes 000
* and 111) feed the 1.8 mA peak with the fold nodes at 0.6 V.
iref_p ref_p 0 pwl(0 1m
+ 0.6u 1m 0.61u 1.4m 1u 1.4m 1.01u 1m 1.6u 1m 1.61u 1.4m 2u 1.4m 2.01u 1m
+ 2.6u 1m 2.61u 1.4m 3u 1.4m 3.01u 1m 3.6u 1m 3.61u 1.4m 4u 1.4m 4.01u 1m
+ 4.6u 1m 4.61u 1.4m 5u 1.4m 5.01u 1m 5.6u 1m 5.61u 1.4m 6u 1.4m 6.01u 1m
+ 6.6u 1m 6.61u 1.4m 7u 1.4m 7.01u 1m 7.6u 1m 7.61u 1.4m 8u 1.4m 8.01u 1.8m)
iref_n ref_n 0 pwl(0 1m
+ 0.6u 1m 0.61u 0.6m 1u 0.6m 1.01u 1m 1.6u 1m 1.61u 0.6m 2u 0.6m 2.01u 1m
+ 2.6u 1m 2.61u 0.6m 3u 0.6m 3.01u 1m 3.6u 1m 3.61u 0.6m 4u 0.6m 4.01u 1m
+ 4.6u 1m 4.61u 0.6m 5u 0.6m 5.01u 1m 5.6u 1m 5.61u 0.6m 6u 0.6m 6.01u 1m
+ 6.6u 1m 6.61u 0.6m 7u 0.6m 7.01u 1m 7.6u 1m 7.61u 0.6m 8u 0.6m 8.01u 1.8m)
xref_p ref_p ref_p vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xref_n ref_n ref_n vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xsource_p source_p ref_p vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xsource_n source_n ref_n vdd vdd sg13_hv_pmos w=200u l=2u ng=10
vmeter_p source_p dp 0
vmeter_n source_n dn 0

vfold_p fp 0 pwl(0 0.5 8u 0.5 8.01u 0.6)
vfold_n fn 0 pwl(0 0.5 8u 0.5 8.01u 0.6)

* codes 000 to 111, then 000 and 111 again at the peak
vg0 g0 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0
+ 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd})
vg1 g1 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0
+ 9u 0 9.001u {vdd})
vg2 g2 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd})

xdrive vdd 0 g0 g1 g2 pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten_drive
xdut vdd 0 dp dn fp fn pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten

.control
save v(dp) v(dn) i(vmeter_p) i(vmeter_n) i(vfold_p) i(vfold_n)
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

let peak_000 = margin[floor(8.95u/step + 0.5)]
let peak_111 = margin[floor(9.95u/step + 0.5)]
let drain = v(dp)[floor(9.95u/step + 0.5)]
echo "margin_peak_c000 = $&peak_000"
echo "margin_peak_c111 = $&peak_111"
echo "vdp_peak = $&drain"
.endc
