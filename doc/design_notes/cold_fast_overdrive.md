# THD at cold, fast corners with worst-case resistors

The load's transresistance is mostly rppd, and the V/I's Gm is set by the MOS, so the gain follows both. With
the first cut's shunt (10.5 kOhm) the 0 dB gain ran from -1.0 dB (ss, 85 C, bcs) to +1.83 dB (ff, 0 C, 3.6 V,
wcs). At the high end a 2 Vpp input gives 2.42 Vpp out. The load's differential swing then exceeds the cross
pair's |Vt|, the cross pair drops into triode at the peaks (-113 mV at the 0 dB code), and THD was -34.7 dBc
at ff, 0 C, 3.6 V, wcs and -36.4 dBc at sf there (crossings sweep, schematic, after the C1 and C2 repairs).

## Fix

The shunt was shortened to 8.8 kOhm (34 um of rppd, 8.81 kOhm at tt by an operating point), which centres the 0 dB code about 0.8 dB low. The specification
allows the 0 dB code within 2.5 dB, and the lowest crossing now reads -1.84 dB. A load_thd sweep of alpha 0.5
to 0.7 and shunt 7.8 to 10.4 kOhm at ff, 0 C, 3.6 V, wcs, at sf there, at ss_hot, at ss, 85 C, bcs and at tt
chose it:

| alpha, shunt | ff 0 C 3.6 V wcs | sf 0 C 3.6 V wcs | ss_hot | ss 85 C bcs | tt |
|---|---|---|---|---|---|
| 0.6, 10.4 kOhm (first cut) | -34.7 dBc | -36.4 dBc | -40.6 dBc | -41.9 dBc | -43.1 dBc |
| 0.6, 8.8 kOhm (chosen) | -39.3 dBc | -40.2 dBc | -40.7 dBc | -41.6 dBc | -43.8 dBc |
| 0.5, 8.8 kOhm | -40.1 dBc | -40.6 dBc | -41.1 dBc | -41.9 dBc | -44.3 dBc |

Alpha 0.5 is slightly better for THD but lowers the gain by a further 0.8 dB, which takes ss, 85 C, bcs to
-2.6 dB, outside the 0 dB row.

## Result

Every crossing meets the THD row on the schematic, the worst being -39.3 dBc at ff, 0 C, 3.6 V, wcs
(crossings record). The follower current sources still leave saturation at the +12 dB high peak at 0 C,
3.6 V, wcs (up to -66 mV at ff), where the output is 0.2 to 1.1 dB over full scale. No row is taken at the
+12 dB code with a full-scale signal, and those crossings are corners of the crossed configuration.
