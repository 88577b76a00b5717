* Litvane bench surroundings, included by every bench

.include ../cells/litvane_bias.spice
.include ../cells/litvane_vi.spice
.include ../cells/litvane_atten.spice
.include ../cells/litvane_atten_drive.spice
.include ../cells/litvane_sum.spice
.include ../cells/litvane_load.spice
.include ../cells/litvane_sf.spice
.include ../cells/litvane.spice

* supply
vsup vdd 0 {vdd}

* hybrid output: 50 ohm each side, coupled through 10 nF
rsrcp srcp nsrcp 50
csrcp nsrcp inp 10n
rsrcn srcn nsrcn 50
csrcn nsrcn inn 10n

* replica DAC, 150 uA sourced into each pin (replica_dc = 0 leaves the port open)
.param replica_dc=150u
irepp 0 repp dc {replica_dc}
rrepp repp 0 1meg
crepp repp 0 0.3p
irepn 0 repn dc {replica_dc}
rrepn repn 0 1meg
crepn repn 0 0.3p

* bias reference
iref 0 ibias dc 50u
rref ibias 0 1meg

* ADC input
cadc outp outn 1p

