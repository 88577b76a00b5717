* litvane_load: diode load with partial cross-coupled feedback and rppd shunt

.subckt litvane_load vdd vss lp ln

* diodes: about 1.0 V overdrive at 0.37 mA in the pair, so the pair stays away from cut-off at full swing
xmd1 lp lp vdd vdd sg13_hv_pmos w=13u l=1u ng=2 as=2.47p ad=4.42p ps=13.76u pd=27.36u
xmd2 ln ln vdd vdd sg13_hv_pmos w=13u l=1u ng=2 as=2.47p ad=4.42p ps=13.76u pd=27.36u

* cross pair, alpha = 0.6 from the THD sweep
xmx1 lp ln vdd vdd sg13_hv_pmos w=7.8u l=1u ng=2 as=1.48p ad=2.65p ps=8.56u pd=16.96u
xmx2 ln lp vdd vdd sg13_hv_pmos w=7.8u l=1u ng=2 as=1.48p ad=2.65p ps=8.56u pd=16.96u

* shunt: 8.8 kOhm at tt. Shorter than the load_thd optimum at tt (10.5 kOhm) to centre the 0 dB
* code 0.8 dB low, so THD holds at cold, fast corners with wcs resistors
xrsh lp ln vss rppd w=1u l=34u b=0

.ends litvane_load
