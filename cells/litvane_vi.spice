* litvane_vi: PMOS split pair, MS1 and MS2 in parallel between the tail nodes

.subckt litvane_vi vss inp inn sp sn dp dn

* input devices, each in the well of its own tail node: 220/1 gives 0.8 mS per side at 1 mA,
* and L = 1 um keeps the split pair near square law
xmi1 dn inp sn sn sg13_hv_pmos w=220u l=1u ng=10 as=41.8p ad=48.4p ps=223.8u pd=268.4u
xmi2 dp inn sp sp sg13_hv_pmos w=220u l=1u ng=10 as=41.8p ad=48.4p ps=223.8u pd=268.4u

* linearizing pair in parallel between the tail nodes, Ws = Wi/7
xms1 sp inp sn sn sg13_hv_pmos w=31.4u l=1u ng=2 as=5.97p ad=10.68p ps=32.16u pd=64.16u
xms2 sn inn sp sp sg13_hv_pmos w=31.4u l=1u ng=2 as=5.97p ad=10.68p ps=32.16u pd=64.16u
.ends litvane_vi
