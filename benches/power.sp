* Supply power at each gain code, quiet input, replica port at its DC current
.include stimulus.spi
* KLU factors the extracted macro in a quarter of the default solver's time; .noise needs the default
.option klu
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane

vinp srcp 0 0
vinn srcn 0 0
ven en 0 dc {vdd}

* code k = g2 g1 g0 from k us to k+1 us
vg0 code0 0 pulse(0 {vdd} 1u 1n 1n 0.999u 2u)
vg1 code1 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
vg2 code2 0 pulse(0 {vdd} 4u 1n 1n 3.999u 8u)
rcode0 code0 g0 50
rcode1 code1 g1 50
rcode2 code2 g2 50

.save i(vsup) v(g0) v(g1) v(g2)
.tran 1n 8u 0 5n

* average over the second half of each code
.meas tran supply_c000 avg i(vsup) from=0.5u to=1u
.meas tran supply_c001 avg i(vsup) from=1.5u to=2u
.meas tran supply_c010 avg i(vsup) from=2.5u to=3u
.meas tran supply_c011 avg i(vsup) from=3.5u to=4u
.meas tran supply_c100 avg i(vsup) from=4.5u to=5u
.meas tran supply_c101 avg i(vsup) from=5.5u to=6u
.meas tran supply_c110 avg i(vsup) from=6.5u to=7u
.meas tran supply_c111 avg i(vsup) from=7.5u to=8u

.meas tran power_c000_mw param='-1e3*vdd*supply_c000'
.meas tran power_c001_mw param='-1e3*vdd*supply_c001'
.meas tran power_c010_mw param='-1e3*vdd*supply_c010'
.meas tran power_c011_mw param='-1e3*vdd*supply_c011'
.meas tran power_c100_mw param='-1e3*vdd*supply_c100'
.meas tran power_c101_mw param='-1e3*vdd*supply_c101'
.meas tran power_c110_mw param='-1e3*vdd*supply_c110'
.meas tran power_c111_mw param='-1e3*vdd*supply_c111'
.meas tran power_mw param='max(max(max(power_c000_mw,power_c001_mw),max(power_c010_mw,power_c011_mw)),max(max(power_c100_mw,power_c101_mw),max(power_c110_mw,power_c111_mw)))'
.end
