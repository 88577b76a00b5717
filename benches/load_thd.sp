* THD at the 0 dB code against the load's alpha and shunt resistance
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu

* the amplifier's leaf cells, with the load swapped for a sized copy
xbias vdd 0 ibias en sp sn dp dn repn repp vcg vbf inp inn outp outn lp ln litvane_bias
xvi 0 inp inn sp sn dp dn litvane_vi
xdrive vdd 0 g0 g1 g2 pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten_drive
xatten vdd 0 dp dn repn repp pass0 dump0 pass1a dump1a pass1b dump1b pass2a dump2a pass2b dump2b
+ pass2c dump2c pass2d dump2d litvane_atten
xsum 0 vcg repn repp lp ln litvane_sum
xload vdd 0 lp ln load_variant
xsf vdd 0 vbf lp ln outp outn litvane_sf
* the top cell's n-well junctions on signal nodes
xwell_dp dp 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_dn dn 0 ddnwpsub w=81.78u l=8.58u mf=2
xwell_sn sn 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_sp sp 0 ddnwpsub w=19.18u l=26.92u mf=2
xwell_outp outp 0 ddnwpsub w=20.62u l=19.22u
xwell_outn outn 0 ddnwpsub w=20.62u l=19.22u

.param alpha=0.6 shunt_l=40u
.subckt load_variant vdd vss lp ln
xmd1 lp lp vdd vdd sg13_hv_pmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u
xmd2 ln ln vdd vdd sg13_hv_pmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u
xmx1 lp ln vdd vdd sg13_hv_pmos w={13u*alpha} l=1u ng=2 as={4.42p*alpha} ad={2.47p*alpha} ps={27.36u*alpha} pd={13.76u*alpha}
xmx2 ln lp vdd vdd sg13_hv_pmos w={13u*alpha} l=1u ng=2 as={4.42p*alpha} ad={2.47p*alpha} ps={27.36u*alpha} pd={13.76u*alpha}
xrsh lp ln vss rppd w=1u l={shunt_l} b=0
xcwp lp vss cparasitic c=10f
xcwn ln vss cparasitic c=10f
.ends load_variant

vinp srcp 0 dc 0 sin(0 0.5 15.625meg)
vinn srcn 0 dc 0 sin(0 -0.5 15.625meg)
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach a 0.4 0.5 0.6 0.7 0.8
  foreach l 25u 40u 60u
    alterparam alpha=$a
    alterparam shunt_l=$l
    reset
    tran 0.1n 704n 0 0.1n
    let vout = v(outp) - v(outn)
    wrdata load_thd_{$a}_{$l}.txt vout
  end
end
.endc
.end
