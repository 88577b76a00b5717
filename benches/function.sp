* Whole amplifier from enable: PAM-5 burst with four echoes, replica on the replica port, 0 dB code
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

* hybrid output: far-end signal plus echo, split into the two sides
afar %vd([far 0]) farfile
aecho %vd([echo 0]) echofile
.model farfile filesource (file="$ROOT/tests/cases/function_far.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model echofile filesource (file="$ROOT/tests/cases/function_echo.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
bhybp hybp 0 v = 0.5 * (v(far) + {kecho} * v(echo))
bhybn hybn 0 v = -0.5 * (v(far) + {kecho} * v(echo))
vacp srcp hybp dc 0 ac {0.5 * acin}
vacn srcn hybn dc 0 ac {0.5 * acin} 180

* replica DAC signal: polarity from the port equation, out_d = A in_d - Z_T (i_repp - i_repn)
* The DAC plays the echo record 0.54 ns late at every corner, the port's stated timing
* (litvane.pam5.REPLICA_DELAY). Only its scale follows the corner, as an LMS loop's would.
arep %vd([replica 0]) replicafile
.model replicafile filesource (file="$ROOT/tests/cases/function_echo.pwl" amploffset=[0] amplscale=[1]
+ timeoffset={replica_delay} timescale=1 timerelative=false amplstep=false)

* current-steering DAC output, clipped at the port's range
* Each pin's total current (the stimulus's replica_dc plus this signal) stays within 0 and dac_full, the
* way a steering DAC's code saturates. The corners are rounded over about dac_knee so that the Newton
* steps see a continuous slope, and within 5 knees of a limit the error is below 7 nA.
* Output impedance is the stimulus's rrepp and crepp, 1 MOhm and 0.3 pF on each pin. The cells are
* cascoded PMOS sources, and a cascode at 150 uA keeps well above 1 MOhm, so 1 MOhm is the low end. The
* 0.3 pF is the steering switches' drains and the route to the pin.
.param dac_full=300u dac_knee=1u
.func softplus(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func dacclip(x) {x - dac_knee * softplus((x - dac_full + replica_dc) / dac_knee)
+ + dac_knee * softplus((-replica_dc - x) / dac_knee)}
bdacp 0 repp i = dacclip(0.5 * {krep} * v(replica))
bdacn 0 repn i = dacclip(-0.5 * {krep} * v(replica))
iacp 0 repp dc 0 ac {0.5 * acrep}
iacn 0 repn dc 0 ac {0.5 * acrep} 180

* en through the pin's driver: high for the ac runs, low at the transients' operating point, so
* that each transient starts powered down
ven en_drive 0 dc {en_dc} pwl(0 0 20n 0 21n {vdd})
ren en_drive en 50
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.param kecho=0 krep=0 acin=0 acrep=0 en_dc={vdd}
.param replica_delay=0.54n
.save v(outp) v(outn) v(srcp) v(srcn) v(replica)
.control
* The filesource records would take the truncation-error tolerance from ngspice's 7 down to 1
* (its default with XSPICE devices). Every other bench integrates at 7, and so does this one.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12

* main path, hybrid to output
alterparam acin=1
reset
ac lin 1 20meg 20meg
let main = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
let main_gain = real(abs(main))
let main_phase = real(cph(main))
set main_str = "$&main_gain"
set main_phase_str = "$&main_phase"

* replica path, differential current to output
alterparam acin=0
alterparam acrep=1
reset
ac lin 1 20meg 20meg
* the port equation's minus sign is taken as given, not measured
let replica = -(v(outp) - v(outn))
let zt = real(abs(replica))
let replica_scale = $main_str / zt
let phase_lag = $main_phase_str - real(cph(replica))
let path_lead = -phase_lag / (2 * pi * 20e6)
set krep_str = "$&replica_scale"
set phase_str = "$&phase_lag"
let replica_kohm = zt / 1e3
let replica_scale_ms = replica_scale * 1e3
let path_lead_ns = path_lead * 1e9
echo "main_gain = $main_str"
echo "replica_kohm = $&replica_kohm"
echo "replica_scale_ms = $&replica_scale_ms"
echo "path_lead_ns = $&path_lead_ns"
alterparam acrep=0
alterparam en_dc=0

* far end alone, then with echo, then with echo and replica
* A 0.5 ns cap moves the suppression by 0.03 dB from 0.3 ns (design note "Function bench run time").
reset
tran 0.5n 2.34u 0 0.5n
let vout = v(outp) - v(outn)
wrdata function_far.txt vout

alterparam kecho=1
reset
tran 0.5n 2.34u 0 0.5n
let vout = v(outp) - v(outn)
wrdata function_echo.txt vout

* A phase beyond 20 degrees means the port does not follow its equation: no cancelling run then.
if abs($phase_str) < 0.35
  alterparam krep=$krep_str
  reset
  tran 0.5n 2.34u 0 0.5n
  let vout = v(outp) - v(outn)
  * signal current asked of one pin, before the DAC's limit
  let replica_ua = 0.5e6 * $krep_str * v(replica)
  wrdata function_cancel.txt vout replica_ua
else
  echo "replica path phase $phase_str rad: no cancelling run"
end
.endc
.end
