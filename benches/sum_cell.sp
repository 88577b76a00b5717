* litvane_sum alone: fold-node input resistance and pair transfer at the 0.37 mA bias
xdut 0 vcg fp fn lp ln litvane_sum

vsup vdd 0 {vdd}
vcg vcg 0 1.3

* fold sinks as bench sources, one AC unit current into each fold node in turn
ifp fp 0 dc 0.37m ac {1 - side}
rfp fp 0 1meg
ifn fn 0 dc 0.37m ac {side}
rfn fn 0 1meg
.param side=0

* load stood in by one PMOS diode per side as wide as the load's diode and cross device together,
* which share a gate voltage in common mode, so the drain sits where the load holds it
xdp lp lp vdd vdd sg13_hv_pmos w=20.8u l=1u ng=4 as=3.54p ad=3.54p ps=22.16u pd=22.16u
xdn ln ln vdd vdd sg13_hv_pmos w=20.8u l=1u ng=4 as=3.54p ad=3.54p ps=22.16u pd=22.16u

.control
set numdgt=6
* every value printed as rin_fold_ohm is judged, so both sides are held to the row
ac lin 1 1meg 1meg
let rin = mag(v(fp))
echo "rin_fp_ohm = $&rin"
echo "rin_fold_ohm = $&rin"
alterparam side=1
reset
ac lin 1 1meg 1meg
let rin = mag(v(fn))
echo "rin_fn_ohm = $&rin"
echo "rin_fold_ohm = $&rin"
op
echo "fold_dc_v = $&v(fn)"
echo "load_dc_v = $&v(ln)"
.endc
.end
