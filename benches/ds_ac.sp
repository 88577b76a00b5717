* Datasheet: gain against frequency at all eight gain codes, 50 ohm source, 1 pF differential load
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac -0.5
ven en 0 {vdd}
vg0 g0 0 {vdd*bit0}
vg1 g1 0 {vdd*bit1}
vg2 g2 0 {vdd*bit2}
.param bit0=0 bit1=0 bit2=0

.save v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* one record per code, ds_ac_cG2G1G0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      set code = "c$b2$b1$b0"
      alterparam bit0=$b0
      alterparam bit1=$b1
      alterparam bit2=$b2
      reset
      ac dec 40 1meg 2g
      let source_db = db(v(outp)-v(outn)) - db(v(srcp)-v(srcn))
      let source_deg = 180 / pi * cph((v(outp)-v(outn)) / (v(srcp)-v(srcn)))
      let pin_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
      wrdata ds_ac_$code source_db source_deg pin_db
      let pin_1m_db = pin_db[0]
      echo "gain_db_$code = $&pin_1m_db"
    end
  end
end
.endc
.end
