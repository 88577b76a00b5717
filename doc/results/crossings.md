# Corner crossings, schematic

Made by tools/crossings.py on sweeps/crossings.toml, benches op, gain, margins, thd, noise, ac. Every figure is from the schematic with estimated wire loads.

| crossing | fold V | V/I drain V | load node V | sink mA | 0 dB gain | step -6/0 | step 0/+6 | step +6/+12 | worst margin mV | worst device | THD dBc | noise nV/rtHz | bandwidth MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0c_3v0_wcs | 0.40 | 1.08 | 1.22 | 1.44 | 0.54 | 6.02 | 6.03 | 6.07 | 74.70 | xsf.xmbn (follower source, +12 dB code) | -42.53 | 12.74 | 190.40 |
| ss_0c_3v0_bcs | 0.33 | 1.08 | 1.23 | 1.44 | -0.64 | 6.02 | 6.03 | 6.06 | 47.10 | xbias.xmsinkp (fold sink, +12 dB code) | -43.33 | 13.17 | 199.76 |
| ss_0c_3v6_wcs | 0.44 | 1.08 | 1.87 | 1.45 | 0.83 | 6.02 | 6.03 | 6.08 | **-6.10** | xsf.xmbn (follower source, +12 dB code) | -42.14 | 12.60 | 191.29 |
| ss_0c_3v6_bcs | 0.37 | 1.08 | 1.88 | 1.45 | -0.30 | 6.02 | 6.03 | 6.06 | 77.40 | xsf.xmbn (follower source, +12 dB code) | -43.46 | 13.00 | 200.81 |
| ss_85c_3v0_wcs | 0.39 | 1.03 | 1.09 | 1.47 | -0.46 | 6.02 | 6.04 | 6.09 | 57.50 | xbias.xmsinkn (fold sink, +12 dB code) | -40.62 | 16.02 | 171.78 |
| ss_85c_3v0_bcs | 0.33 | 1.04 | 1.11 | 1.46 | -1.84 | 6.02 | 6.03 | 6.07 | 7.70 | xbias.xmsinkn (fold sink, +12 dB code) | -41.59 | 16.56 | 180.43 |
| ss_85c_3v6_wcs | 0.43 | 1.04 | 1.74 | 1.47 | -0.17 | 6.03 | 6.04 | 6.10 | 92.50 | xbias.xmsinkp (fold sink, +12 dB code) | -43.47 | 15.87 | 173.20 |
| ss_85c_3v6_bcs | 0.36 | 1.04 | 1.76 | 1.47 | -1.43 | 6.02 | 6.04 | 6.08 | 38.50 | xbias.xmsinkp (fold sink, +12 dB code) | -43.87 | 16.37 | 181.81 |
| sf_0c_3v0_wcs | 0.41 | 0.99 | 1.35 | 1.45 | 0.70 | 6.02 | 6.04 | 6.09 | 18.90 | xsf.xmbn (follower source, +12 dB code) | -41.82 | 12.34 | 192.02 |
| sf_0c_3v0_bcs | 0.34 | 0.99 | 1.36 | 1.44 | -0.42 | 6.02 | 6.03 | 6.07 | 56.20 | xbias.xmsinkp (fold sink, +12 dB code) | -43.39 | 12.75 | 201.45 |
| sf_0c_3v6_wcs | 0.45 | 0.99 | 1.99 | 1.45 | 0.98 | 6.03 | 6.04 | 6.10 | **-51.50** | xsf.xmbn (follower source, +12 dB code) | -40.20 | 12.18 | 192.65 |
| sf_0c_3v6_bcs | 0.38 | 0.99 | 2.01 | 1.45 | -0.09 | 6.02 | 6.04 | 6.08 | 27.50 | xsf.xmbn (follower source, +12 dB code) | -42.07 | 12.57 | 202.31 |
| sf_85c_3v0_wcs | 0.38 | 0.94 | 1.24 | 1.47 | -0.36 | 6.03 | 6.04 | 6.12 | 49.10 | xbias.xmsinkp (fold sink, +12 dB code) | -43.94 | 15.53 | 173.33 |
| sf_85c_3v0_bcs | 0.33 | 0.95 | 1.26 | 1.46 | -1.63 | 6.03 | 6.04 | 6.09 | 11.50 | xbias.xmsinkp (fold sink, +12 dB code) | -45.06 | 16.04 | 181.93 |
| sf_85c_3v6_wcs | 0.41 | 0.95 | 1.89 | 1.47 | -0.06 | 6.03 | 6.05 | 6.14 | 73.60 | xatten.xp2.xdumpn (steering dump, 0 dB code) | -44.67 | 15.35 | 174.24 |
| sf_85c_3v6_bcs | 0.36 | 0.95 | 1.90 | 1.47 | -1.25 | 6.03 | 6.04 | 6.11 | 39.60 | xbias.xmsinkp (fold sink, +12 dB code) | -45.52 | 15.83 | 183.01 |
| fs_0c_3v0_wcs | 0.41 | 1.05 | 1.26 | 1.45 | 0.64 | 6.02 | 6.03 | 6.07 | 50.80 | xsf.xmbn (follower source, +12 dB code) | -42.57 | 12.66 | 191.70 |
| fs_0c_3v0_bcs | 0.34 | 1.05 | 1.27 | 1.45 | -0.50 | 6.02 | 6.03 | 6.06 | 59.00 | xbias.xmsinkp (fold sink, +12 dB code) | -43.69 | 13.09 | 201.18 |
| fs_0c_3v6_wcs | 0.45 | 1.05 | 1.91 | 1.45 | 0.92 | 6.02 | 6.04 | 6.08 | **-27.70** | xsf.xmbn (follower source, +12 dB code) | -41.48 | 12.51 | 192.56 |
| fs_0c_3v6_bcs | 0.38 | 1.05 | 1.92 | 1.45 | -0.17 | 6.02 | 6.03 | 6.07 | 54.50 | xsf.xmbn (follower source, +12 dB code) | -43.03 | 12.92 | 202.24 |
| fs_85c_3v0_wcs | 0.40 | 1.01 | 1.14 | 1.47 | -0.35 | 6.03 | 6.04 | 6.10 | 66.10 | xbias.xmsinkp (fold sink, +12 dB code) | -42.03 | 15.93 | 173.08 |
| fs_85c_3v0_bcs | 0.33 | 1.01 | 1.16 | 1.47 | -1.65 | 6.02 | 6.03 | 6.08 | 18.20 | xbias.xmsinkp (fold sink, +12 dB code) | -42.90 | 16.46 | 181.76 |
| fs_85c_3v6_wcs | 0.43 | 1.01 | 1.79 | 1.48 | -0.07 | 6.03 | 6.04 | 6.12 | 98.80 | xbias.xmsinkp (fold sink, +12 dB code) | -44.13 | 15.76 | 174.36 |
| fs_85c_3v6_bcs | 0.37 | 1.01 | 1.80 | 1.48 | -1.28 | 6.02 | 6.04 | 6.09 | 48.70 | xbias.xmsinkp (fold sink, +12 dB code) | -44.62 | 16.26 | 183.12 |
| ff_0c_3v0_wcs | 0.42 | 0.96 | 1.39 | 1.45 | 0.79 | 6.03 | 6.04 | 6.10 | 0.00 | xload.xmx2 (load cross pair, +12 dB code) | -41.35 | 12.27 | 192.99 |
| ff_0c_3v0_bcs | 0.35 | 0.96 | 1.40 | 1.45 | -0.29 | 6.02 | 6.03 | 6.08 | 68.00 | xbias.xmsinkp (fold sink, +12 dB code) | -42.91 | 12.68 | 202.59 |
| ff_0c_3v6_wcs | 0.45 | 0.96 | 2.04 | 1.46 | 1.07 | 6.03 | 6.04 | 6.12 | **-66.30** | xsf.xmbn (follower source, +12 dB code) | -39.30 | 12.10 | 193.58 |
| ff_0c_3v6_bcs | 0.38 | 0.96 | 2.05 | 1.46 | 0.04 | 6.02 | 6.04 | 6.09 | 8.50 | xsf.xmbn (follower source, +12 dB code) | -41.58 | 12.50 | 203.45 |
| ff_85c_3v0_wcs | 0.38 | 0.92 | 1.29 | 1.47 | -0.27 | 6.03 | 6.05 | 6.13 | 49.10 | xbias.xmsinkp (fold sink, +12 dB code) | -44.20 | 15.44 | 174.23 |
| ff_85c_3v0_bcs | 0.33 | 0.92 | 1.30 | 1.47 | -1.49 | 6.03 | 6.04 | 6.10 | 17.70 | xbias.xmsinkp (fold sink, +12 dB code) | -45.28 | 15.95 | 182.94 |
| ff_85c_3v6_wcs | 0.40 | 0.92 | 1.94 | 1.48 | 0.02 | 6.03 | 6.05 | 6.15 | 50.50 | xatten.xp2.xdumpn (steering dump, 0 dB code) | -44.54 | 15.25 | 175.08 |
| ff_85c_3v6_bcs | 0.36 | 0.92 | 1.94 | 1.48 | -1.12 | 6.03 | 6.05 | 6.12 | 45.00 | xbias.xmsinkp (fold sink, +12 dB code) | -45.42 | 15.74 | 184.00 |

Figures in bold miss the specification's row, or (margins) a device is out of saturation.
