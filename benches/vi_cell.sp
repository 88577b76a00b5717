* V/I alone: THD of its differential drain current for a 2 Vpp tone at 15.625 MHz
xdut 0 inp inn sp sn dp dn litvane_vi

vsup vdd 0 {vdd}

* tails as in the bias cell, 20 diode widths over 150 ohm for 1.0 mA each side
iref vbp 0 dc 50u
xmref vbp vbp nref vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrref vdd nref 0 rppd w=2u l=22u b=0
xcbp vdd vbp cap_cmim w=10u l=10u
xmtailp sp vbp ntailp vdd sg13_hv_pmos w=200u l=0.5u ng=10 as=37.4p ad=38p ps=230u pd=204u
xrtailp vdd ntailp 0 rppd w=20u l=11u b=0
xmtailn sn vbp ntailn vdd sg13_hv_pmos w=200u l=0.5u ng=10 as=37.4p ad=38p ps=230u pd=204u
xrtailn vdd ntailn 0 rppd w=20u l=11u b=0

* Attenuator input stand-in: all eight units' on width (8 x 46.8u at 0.8u) as one
* switch with its gate at vss and its bulk on the V/I drain, as in the attenuator.
* Each V/I drain then sits at the switch's Vsg above the fold level (1.00 V at tt).
* The fold node is a low impedance (the common-gate sources), held here by a
* source whose current is the drain current that the attenuator passes on.
.param fold=0.39
xswp foldp 0 dp dp sg13_hv_pmos w=374.4u l=0.8u ng=64 as=84.8p ad=71.1p ps=500u pd=400.2u
xswn foldn 0 dn dn sg13_hv_pmos w=374.4u l=0.8u ng=64 as=84.8p ad=71.1p ps=500u pd=400.2u
vfoldp foldp 0 {fold}
vfoldn foldn 0 {fold}

* hybrid output, 50 ohm each side, at the input common mode of vdd/3
vinp srcp 0 dc {vdd/3} sin({vdd/3} 0.5 15.625meg)
vinn srcn 0 dc {vdd/3} sin({vdd/3} -0.5 15.625meg)
rsrcp srcp inp 50
rsrcn srcn inn 50

.save v(inp) v(inn) v(sp) v(sn) v(dp) v(dn) i(vfoldp) i(vfoldn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let tail_ma = 1e3 * i(vfoldp)
let source_v = v(sp)
let drain_v = v(dp)
echo "tail_ma = $&tail_ma"
echo "source_v = $&source_v"
echo "drain_v = $&drain_v"

* three periods to settle, eight to measure
tran 0.1n 704n 0 0.1n
let idiff = i(vfoldp) - i(vfoldn)
let vin = v(inp) - v(inn)
wrdata vi_cell_tone.txt vin idiff
.endc
.end
