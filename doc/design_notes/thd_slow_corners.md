# THD at the slow corners

The plan could not show the output stack fitting at ss, 3.0 V, 0 C, nor the common-gate column at ss, 3.0 V,
85 C, so THD at both was simulated in the first cut whatever it gave. From `signoff run` of the locked
configuration, schematic, 2 Vpp differential at 15.625 MHz, 0 dB code:

| Corner | THD | HD3 | Output |
|---|---|---|---|
| tt | -45.6 dBc | -46.6 dBc | 2.08 Vpp |
| ss_cold | -44.4 dBc | -45.3 dBc | 2.20 Vpp |
| ss_hot | -41.3 dBc | -41.9 dBc | 1.93 Vpp |
| ff_cold | -42.8 dBc | -43.7 dBc | 2.11 Vpp |

Both slow corners meet the -38 dBc row. ss_hot is the worst: the load pair's overdrive grows as it warms, so
its expansion no longer matches the V/I's compression, and the common-gate pair comes within 31 mV of leaving
saturation at the +12 dB peak (margins bench). At ss_cold the follower current sources keep 44 mV at the +12 dB high peak.
Neither corner reaches the -45 dBc stretch row.

On the extracted core, after the shunt was shortened to centre the 0 dB code low (design note "THD at cold,
fast corners with worst-case resistors"), the same row reads -43.9 dBc at tt, -42.7 dBc at ss_cold, -40.8 dBc
at ss_hot and -41.6 dBc at ff_cold (`signoff run` of the locked configuration). The common-gate pair keeps
89 mV at ss_hot and the follower sources 75 mV at ss_cold (make margins, schematic).
