* Datasheet: replica port against the main path at the 0 dB code, and its differential range
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac {0.5 * acin}
vinn srcn 0 dc 0 ac {-0.5 * acin}
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

* replica DAC signal on top of the DC current of stimulus.spi: idiff sources into repp and
* sinks from repn, so i_repp - i_repn = 2 idiff
idiff repn repp dc 0 ac {0.5 * acrep}
.param acin=0 acrep=0

.save v(outp) v(outn) v(srcp) v(srcn) v(repp) v(repn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* pin level at the DC current alone
op
echo "repp_v = $&v(repp)"
echo "repn_v = $&v(repn)"

* main path, source to output
alterparam acin=1
alterparam acrep=0
reset
ac dec 20 1meg 2g
let main = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
let main_db = db(main)
let main_deg = 180 / pi * cph(main)
wrdata ds_replica_main main_db main_deg

* replica path, 1 A differential: Z_T with the port equation's sign, and the port's input impedance
alterparam acin=0
alterparam acrep=1
reset
ac dec 20 1meg 2g
let zt = -(v(outp) - v(outn))
let zt_db = db(zt)
let zt_deg = 180 / pi * cph(zt)
let zin_ohm = abs(v(repp) - v(repn))
wrdata ds_replica_port zt_db zt_deg zin_ohm

* DC transfer of the replica current alone, for the port's range
alterparam acrep=0
reset
dc idiff -400u 400u 2u
let vout = v(outp) - v(outn)
wrdata ds_replica_dc vout
.endc
.end
