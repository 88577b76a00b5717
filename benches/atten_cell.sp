* litvane_atten alone: fold-current split per gain code and the three 6 dB steps
xdut vdd 0 dp dn fp fn pass0 dump0 pass1 dump1 pass2 dump2 litvane_atten

vsupply vdd 0 {vdd}

* V/I drains fed by PMOS mirrors, 1.0 mA a side with a differential step of +-delta
.param delta=0
iref_p ref_p 0 {1m + delta}
iref_n ref_n 0 {1m - delta}
xref_p ref_p ref_p vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xref_n ref_n ref_n vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xsource_p source_p ref_p vdd vdd sg13_hv_pmos w=200u l=2u ng=10
xsource_n source_n ref_n vdd vdd sg13_hv_pmos w=200u l=2u ng=10
vmeter_p source_p dp 0
vmeter_n source_n dn 0

* Each fold node sees the common-gate source of the summing stage, 1/gm of about
* 270 ohm at tt, so the fold nodes move in antiphase and the switches' output
* conductance shows in the steps. The source sits 0.27 V low so that the 1 mA
* each fold node takes leaves it at 0.4 V.
vfold_p fold_p 0 0.13
vfold_n fold_n 0 0.13
rfold_p fp fold_p 270
rfold_n fn fold_n 270

* Static gate levels through 1 kohm: group k passes when k < level, so levels
* 0 to 3 are codes 000, 001, 011 and 111 (-6, 0, +6 and +12 dB).
.param level=0
vpass0 pass0_drive 0 {level > 0.5 ? 0 : vdd}
vdump0 dump0_drive 0 {level > 0.5 ? vdd : 0}
vpass1 pass1_drive 0 {level > 1.5 ? 0 : vdd}
vdump1 dump1_drive 0 {level > 1.5 ? vdd : 0}
vpass2 pass2_drive 0 {level > 2.5 ? 0 : vdd}
vdump2 dump2_drive 0 {level > 2.5 ? vdd : 0}
rpass0 pass0_drive pass0 1k
rdump0 dump0_drive dump0 1k
rpass1 pass1_drive pass1 1k
rdump1 dump1_drive dump1 1k
rpass2 pass2_drive pass2 1k
rdump2 dump2_drive dump2 1k

.control
set numdgt=6

* share = change of the fold difference over the change of the drain difference
foreach level 0 1 2 3
  alterparam level=$level
  alterparam delta=0
  reset
  op
  let fold_balanced = i(vfold_p) - i(vfold_n)
  let drain_balanced = i(vmeter_p) - i(vmeter_n)
  let drain_v = v(dp)
  set fold_balanced = $&fold_balanced
  set drain_balanced = $&drain_balanced
  echo "vdp_l$level = $&drain_v"
  alterparam delta=0.4m
  reset
  op
  let share = (i(vfold_p) - i(vfold_n) - $fold_balanced)/(i(vmeter_p) - i(vmeter_n) - $drain_balanced)
  let gain = 20*log10(share)
  echo "share_l$level = $&share"
  echo "split_l{$level}_db = $&gain"
  set gain_$level = $&gain
end

let step_m6_0 = $gain_1 - $gain_0
let step_0_6 = $gain_2 - $gain_1
let step_6_12 = $gain_3 - $gain_2
echo "step_m6_0_db = $&step_m6_0"
echo "step_0_6_db = $&step_0_6"
echo "step_6_12_db = $&step_6_12"

* every value printed as step_db is judged
echo "step_db = $&step_m6_0"
echo "step_db = $&step_0_6"
echo "step_db = $&step_6_12"
.endc
.end
