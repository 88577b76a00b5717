* Datasheet: supply to output at 1 and 10 MHz, 0 dB and +12 dB codes, against the signal gain
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac {0.5 * acin}
vinn srcn 0 dc 0 ac {-0.5 * acin}
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd*bit12}
vg2 g2 0 {vdd*bit12}
.param acin=0 bit12=0

.save v(outp) v(outn) v(srcp) v(srcn) v(vdd)
.control
* Linear magnitudes at 1 and 10 MHz: the signal from the source to the differential output,
* and a 1 V supply ripple to the differential and to the common-mode output.
foreach code 0 12
  if $code = 0
    alterparam bit12=0
  else
    alterparam bit12=1
  end

  alterparam acin=1
  reset
  ac lin 10 1meg 10meg
  let signal = abs((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  let signal_1m = signal[0]
  let signal_10m = signal[9]
  echo "signal_1m_c$code = $&signal_1m"
  echo "signal_10m_c$code = $&signal_10m"

  alterparam acin=0
  reset
  alter @vsup[acmag] = 1
  ac lin 10 1meg 10meg
  let supply_diff = abs((v(outp) - v(outn)) / v(vdd))
  let supply_cm = abs(0.5 * (v(outp) + v(outn)) / v(vdd))
  let supply_diff_1m = supply_diff[0]
  let supply_diff_10m = supply_diff[9]
  let supply_cm_1m = supply_cm[0]
  let supply_cm_10m = supply_cm[9]
  echo "supply_diff_1m_c$code = $&supply_diff_1m"
  echo "supply_diff_10m_c$code = $&supply_diff_10m"
  echo "supply_cm_1m_c$code = $&supply_cm_1m"
  echo "supply_cm_10m_c$code = $&supply_cm_10m"
end
.endc
.end
