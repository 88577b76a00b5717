# Corner crossings of the first cut, schematic

Made by tools/crossings.py (benches gain and margins) on the first cut, before the C1 and C2 repairs: attenuator switches at L = 0.5 um, fold level from an rppd drop alone, fold sinks 594 um. Every figure is from the schematic with estimated wire loads. The current design is in the crossings record.

| crossing | 0 dB gain | step -6/0 | step 0/+6 | step +6/+12 | worst margin mV |
|---|---|---|---|---|---|
| ss_0c_3v0_wcs | 1.09 | 6.03 | 6.05 | 6.14 | 44.20 |
| ss_0c_3v0_bcs | -0.06 | 6.03 | 6.04 | 6.11 | 29.30 |
| ss_0c_3v6_wcs | 1.37 | 6.03 | 6.05 | 6.16 | **-33.90** |
| ss_0c_3v6_bcs | 0.30 | 6.03 | 6.05 | 6.13 | 49.80 |
| ss_85c_3v0_wcs | 0.06 | 6.03 | 6.06 | 6.19 | 30.70 |
| ss_85c_3v0_bcs | -1.32 | 6.03 | 6.05 | 6.14 | **-9.60** |
| ss_85c_3v6_wcs | 0.35 | 6.03 | 6.07 | 6.23 | 81.10 |
| ss_85c_3v6_bcs | -0.88 | 6.03 | 6.06 | 6.17 | 20.60 |
| sf_0c_3v0_wcs | 1.19 | 6.03 | 6.06 | 6.19 | **-16.60** |
| sf_0c_3v0_bcs | 0.13 | 6.03 | 6.05 | 6.14 | 38.80 |
| sf_0c_3v6_wcs | 1.45 | 6.03 | 6.07 | 6.23 | **-76.50** |
| sf_0c_3v6_bcs | 0.47 | 6.03 | 6.06 | 6.17 | **-1.30** |
| sf_85c_3v0_wcs | 0.11 | 6.04 | 6.09 | 6.30 | 39.70 |
| sf_85c_3v0_bcs | -1.12 | 6.03 | 6.07 | 6.20 | 0.00 |
| sf_85c_3v6_wcs | 0.34 | 6.04 | 6.11 | **6.38** | 8.10 |
| sf_85c_3v6_bcs | -0.73 | 6.03 | 6.08 | 6.24 | 29.00 |
| fs_0c_3v0_wcs | 1.18 | 6.03 | 6.05 | 6.15 | 19.10 |
| fs_0c_3v0_bcs | 0.09 | 6.03 | 6.05 | 6.12 | 41.70 |
| fs_0c_3v6_wcs | 1.45 | 6.03 | 6.06 | 6.18 | **-54.70** |
| fs_0c_3v6_bcs | 0.43 | 6.03 | 6.05 | 6.14 | 24.70 |
| fs_85c_3v0_wcs | 0.16 | 6.03 | 6.07 | 6.22 | 57.80 |
| fs_85c_3v0_bcs | -1.12 | 6.03 | 6.05 | 6.16 | 2.30 |
| fs_85c_3v6_wcs | 0.42 | 6.04 | 6.08 | 6.27 | 75.80 |
| fs_85c_3v6_bcs | -0.72 | 6.03 | 6.06 | 6.19 | 32.60 |
| ff_0c_3v0_wcs | 1.26 | 6.03 | 6.07 | 6.22 | **-65.30** |
| ff_0c_3v0_bcs | 0.26 | 6.03 | 6.06 | 6.16 | 51.20 |
| ff_0c_3v6_wcs | 1.50 | 6.04 | 6.08 | 6.28 | **-123.60** |
| ff_0c_3v6_bcs | 0.58 | 6.03 | 6.06 | 6.19 | **-20.30** |
| ff_85c_3v0_wcs | 0.16 | 6.04 | 6.11 | **6.37** | -0.00 |
| ff_85c_3v0_bcs | -0.96 | 6.03 | 6.07 | 6.24 | 12.00 |
| ff_85c_3v6_wcs | 0.34 | 6.05 | 6.13 | **6.48** | **-30.70** |
| ff_85c_3v6_bcs | -0.62 | 6.04 | 6.09 | 6.30 | 41.30 |

Figures in bold miss the specification's row, or (margins) a device is out of saturation.
