# Compression at the fold nodes with 0.25 mA in the load

With the planned load current of 0.25 mA per side, the common-gate current at the 0 dB code and full scale
swings between about 0.05 and 0.45 mA. Its 1/gm then varies by a factor of three over the cycle, and the
share of the signal current lost to the fold node's capacitance and the output conductance of the sinks and
switches follows it. The common-gate current came out at -40.5 dBc with a -46.5 dBc V/I current (tt, scratch
runs), so the stages after the V/I were compressing by more than the load's expansion could cancel.

Fix: the fold sinks were widened so that about 0.37 mA flows in the load at tt (sink 1.48 mA). The common-gate
current then reaches -45 dBc, and the load, re-centred on the THD sweep (alpha 0.6, shunt 10.5 kOhm), brings
the output to -46.8 dBc at tt (thd bench, schematic). After the sinks were later widened for headroom at
ss_hot, the same bench gives -45.6 dBc at tt. The extra load current would have taken the supply to about 15.2 mW (hand estimate), so the
followers were cut from 0.7 to 0.6 mA each, which still leaves 177 MHz of bandwidth at ss_hot (ac bench, schematic).
