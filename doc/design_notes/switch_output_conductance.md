# Step error from the switches' output conductance

In the first cut the +6 to +12 dB step read 6.19 dB at tt and reached 6.37 dB at ff, 85 C, 3.0 V with
worst-case resistors, and 6.48 dB at 3.6 V, against the 6.3 dB limit (first-cut crossings record, gain bench,
schematic). Two things add up here.

A dumped unit sends half its current into each fold node, and the fold nodes move in antiphase with the
signal. The switch's output conductance g_o therefore works against the signal, and the loss grows with the
number of dumped units. With n of 8 units passing, the fold current is (n/8) i / (1 + (8 - n^2/8) x) with
x = g_o Z_fold, so the steps carry about 3.3x, 13x and 52x dB of error. x = 0.0033 reproduced the first cut's
6.03, 6.06 and 6.19 dB. The switches were 0.5 um long.

The fold level was an rppd drop (50 uA through 30 squares), about 0.38 V at tt. It rises 40 mV with wcs
resistors, while the switches' saturation edge (gate at vss plus |Vt|) falls at fast, hot corners. At ff,
85 C with wcs resistors the dump switches reached 0 mV of margin at the 0 dB code (-31 mV at 3.6 V), and their
g_o grew sharply near the edge.

## Fix

- The switches are now 0.8 um long and 30% wider (pass 46.8 um, dump halves 23.4 um), which keeps the
  overdrive near 0.3 V and cuts g_o. At 1.0 um and twice the width the step was 6.07 dB at ss_hot, but the
  bandwidth fell to 138 MHz. At 0.8 um it is 161 to 166 MHz at ss_hot (ac bench, schematic, then extracted).
- A switch replica (xmswrep, a wide PMOS with gate and drain at vss and its own well) now sits across the
  rppd that sets the fold level. It starts to conduct as the fold level nears the switches' saturation edge,
  so where fast, hot PMOS meets wcs resistors it takes the current from the rppd and holds the fold below
  that edge. Elsewhere it carries almost nothing and the fold level stays where it was. We first replaced
  the rppd with the replica alone, so that the fold level tracked |Vt| fully. The fold then ran from 0.41 to
  0.62 V over the crossings, and the common-gate pair lost saturation at ss with wcs resistors (-92 mV at
  85 C, -101 mV at 0 C, +12 dB full swing), so the replica went across the rppd instead.

## Result

From the crossings record (schematic, all 32 crossings): the worst +6 to +12 dB step is 6.15 dB at ff, 85 C,
3.6 V, wcs, where the dump switches keep 51 mV of margin at the 0 dB code. At tt the steps are 6.02, 6.04 and
6.08 dB on the extracted core. Over the 200 mismatch samples of mc-lowv (ss_hot, extracted core) the +6 to
+12 dB step runs from 6.062 to 6.116 dB (mean 6.089, sigma 0.010), against 6.125 to 6.259 dB in the first
cut. The worst step error of any sample is 0.116 dB from 6 dB, inside the 0.15 dB we aimed for, and all 200
samples meet the step and THD rows.
