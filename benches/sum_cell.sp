* litvane_sum on its extracted layout, in the amplifier: resistance into each fold node at 1 MHz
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

.control
set numdgt=6
* The replica DAC's sources carry one AC unit into each fold node in turn; repn is the
* summing stage's fp and repp its fn. Every value printed as rin_fold_ohm is judged.
alter @irepn[acmag] = 1
ac lin 1 1meg 1meg
let rin = mag(v(repn))
echo "rin_fp_ohm = $&rin"
echo "rin_fold_ohm = $&rin"
alter @irepn[acmag] = 0
alter @irepp[acmag] = 1
ac lin 1 1meg 1meg
let rin = mag(v(repp))
echo "rin_fn_ohm = $&rin"
echo "rin_fold_ohm = $&rin"
op
echo "fold_dc_v = $&v(repp)"
echo "load_dc_v = $&v(xdut.ln)"
.endc
.end
