# Cascoded bias legs

Three reference lines in litvane_bias are set by NMOS legs, mirrored from the reference diode, that pull
current out of a PMOS diode. These are the tail line (xmleg1 into the vbp diode), the follower line (xmleg2
into the vbf diode) and the common-gate line, where xmcgsrc copies the vbp diode into the CG replica. Their
drains sit 1 to 2 V from either rail. Without a cascode, each leg's current rose with vdd through its
channel-length modulation, and every current mirrored from it followed.

Each of the three legs now has a cascode. xmleg1 and xmleg2 carry NMOS cascodes (xmcasc1, xmcasc2) on a
shared gate line, v_casn. xmcgsrc carries a PMOS cascode (xmcgcasc) on v_casp. The cascode bias is made
from the reference in two stacks of 25 uA. The first is a half-size copy of the vbp diode with a
diode-connected half-size PMOS cascode under it, fed by its own leg from ibias, and it gives v_casp. The
second is a half-size copy of the reference diode with a diode-connected half-size NMOS cascode on it, fed
from the first stack through a PMOS mirror, and it gives v_casn. A cascode's source then lands on its
diode's drain, so every leg works at its diode's drain voltage. Neither stack may hang from a cascoded line,
because that loop has a stable state with no current.

With the legs matched to their diodes, each would carry the reference current (49.1 uA with the bench's
1 MOhm on ibias) instead of the 51.9 to 52.8 uA that channel-length modulation gave them at tt, 3.3 V. The
legs were therefore made wider than the reference, with their rppd shortened alike, to hold the old
currents at tt, 3.3 V. xmleg1 is 21.15 um over 6.9 um of rppd, xmleg2 21.5 um over 6.78 um, and xmcgsrc
10.15 um over 21.7 um. The tail, sink, follower and CG currents at tt, 3.3 V are within 0.12% of their
values before the change, and the CG line is within 0.26% (ds_op bench of sweeps/datasheet.toml, tt,
schematic).

## Where the cascodes could not go

The V/I tails, the fold sinks and the follower sources are in the signal path and have no room for a
cascode at 3.0 V. The table "Headroom at 3.0 V, slow" in Litvane architecture leaves the tails 0.21 V of slack at ss_cold and 0.23 V at
ss_hot, the fold sinks about 0.1 V each side (0.08 V at ss_hot), and the followers 0 V at ss_cold. The
margins records in doc/results (margins bench, schematic, full swing) are tighter still. There the tails
keep 104 mV at ss_cold and 62 mV at ss_hot, the sinks 106 mV and 58 mV, and the follower sources 75 mV at
ss_cold. A cascode needs its own saturation voltage on top of this, and the CG line's cascode shows about
0.18 V even at 40 um wide for 52 uA (ss_cold, 3.0 V). The tails and follower sources run near 1 mA and
0.6 mA, so their cascodes would need more. These three therefore stay uncascoded, and their own output
conductance is what remains of the supply dependence.

## Currents from 3.0 to 3.6 V

ds_op bench of sweeps/datasheet.toml, run with `--schematic --at vdd=3.0,3.6`, so every cell is
schematic. The change is from 3.0 to 3.6 V.

| Current | tt, before | tt, after | ss_hot, before | ss_hot, after |
|---|---|---|---|---|
| Tail line leg (uA) | 51.2 to 52.5, +2.43% | 51.9 to 51.9, +0.09% | 50.8 to 51.9, +2.18% | 51.8 to 51.9, +0.09% |
| Follower line leg (uA) | 52.1 to 53.4, +2.33% | 52.7 to 52.8, +0.09% | 51.7 to 52.7, +2.07% | 52.7 to 52.7, +0.08% |
| CG line (uA) | 51.6 to 53.3, +3.17% | 52.6 to 52.6, +0.12% | 51.1 to 52.5, +2.89% | 52.5 to 52.6, +0.12% |
| V/I tail (uA) | 1000.4 to 1035.1, +3.47% | 1012.3 to 1023.6, +1.11% | 987.8 to 1022.5, +3.51% | 1007.7 to 1022.4, +1.45% |
| Fold sink (uA) | 1507.3 to 1514.4, +0.47% | 1509.6 to 1512.8, +0.21% | 1520.0 to 1527.4, +0.49% | 1524.1 to 1527.5, +0.23% |
| Follower source (uA) | 627.3 to 642.2, +2.38% | 633.5 to 633.8, +0.05% | 625.4 to 638.5, +2.10% | 636.8 to 637.0, +0.02% |
| Common gate (uA) | 357.3 to 329.7, -7.71% | 347.7 to 339.6, -2.33% | 382.6 to 355.3, -7.12% | 366.8 to 355.6, -3.05% |

The common gate carries what the sink leaves after the V/I tail and the replica port's 150 uA, so it moves
about three times as much as the tail in relative terms. The tail's own output conductance accounts for
the 1.1 to 1.5% still left.

Because the legs were set for tt, 3.3 V, the currents at 3.0 V are now those the old legs gave at 3.3 V.
At ss_hot, 3.0 V the tail is 2.0% higher than before (1007.7 against 987.8 uA), the follower source 1.8%
higher and the common gate 4.1% lower. At 3.6 V nothing moved by more than 0.1%.

## Supply rejection

ds_psrr bench of sweeps/datasheet.toml, extracted core. The rejection is the signal gain over the gain
from supply ripple to the differential output, in dB. Nominal means without mismatch. The samples are ten
fixed-seed mismatch runs. ngspice draws the kit's mismatch device by device in netlist order, and the bias
cell comes first, so the ten samples after the change are not the same draws as the ten before. The median is
given beside the worst for that reason.

| Corner | Code | Ripple at | Nominal, before | Nominal, after | Worst of 10, before | Worst of 10, after | Median, before | Median, after |
|---|---|---|---|---|---|---|---|---|
| tt | 0 dB | 1 MHz | 79.3 | 79.4 | 53.2 | 59.4 | 61.6 | 69.4 |
| tt | 0 dB | 10 MHz | 59.2 | 59.2 | 43.7 | 44.8 | 52.3 | 51.2 |
| tt | +12 dB | 1 MHz | 91.3 | 91.4 | 62.7 | 64.2 | 68.2 | 78.6 |
| tt | +12 dB | 10 MHz | 71.2 | 71.2 | 55.9 | 53.3 | 61.3 | 65.5 |
| ss_hot | 0 dB | 1 MHz | 78.1 | 78.3 | 48.8 | 53.1 | 56.5 | 62.0 |
| ss_hot | 0 dB | 10 MHz | 57.9 | 58.1 | 41.2 | 42.9 | 50.3 | 50.2 |
| ss_hot | +12 dB | 1 MHz | 90.1 | 90.3 | 55.9 | 56.7 | 63.3 | 72.6 |
| ss_hot | +12 dB | 10 MHz | 69.9 | 70.1 | 52.0 | 50.8 | 57.7 | 64.6 |

At 1 MHz the median rejection under mismatch rises by 5.5 to 10.4 dB, since the tails and follower sources now
move a third as much or less with vdd. The nominal figures do not move, because without mismatch the
ripple reaches the output only through the extracted layout's imbalance. At 10 MHz the rejection falls
20 dB per decade and is set by capacitive coupling rather than by the bias currents. The 0 dB code's
figures do not move there, and the worst sample moved by up to 2.6 dB either way. The output common mode
still follows the supply about one to one (+0.24 dB at 1 MHz at tt after, +0.71 dB before), since the load
diodes hang from vdd.

## Sign-off figures before and after

Each figure is from `signoff sim signoff/litvane.toml` with the V/I, attenuator, summing stage and load
extracted, before on the previous bias cell (commit 873e846) and after on this one.

| Row | Corner | Before | After |
|---|---|---|---|
| 0 dB code gain (dB) | ss_hot | -0.49 | -0.29 |
| Steps -6 to 0, 0 to +6, +6 to +12 (dB) | ss_hot | 6.025, 6.037, 6.088 | 6.025, 6.040, 6.097 |
| Eight codes, largest error (dB) | ss_hot | 0.085 | 0.095 |
| THD, 2 Vpp, 0 dB code (dBc) | ss_hot | -41.41 | -41.19 |
| Bandwidth at +12 dB (MHz) | ss_hot | 167.9 | 168.1 |
| Input noise at 10 MHz (nV/rtHz) | ss_hot | 16.22 | 16.05 |
| Supply power (mW) | tt | 13.76 | 13.92 |
| Enable to settled (ns) | ss_hot | 159.8 | 167.5 |
| Power-down supply current (uA) | ff_cold | 25.0 | 24.99 |

Every row still holds. The THD at ss_hot is 0.22 dB worse and the 0 dB gain 0.2 dB higher, both from the
ss_hot, 3.0 V operating point above (more tail current, less common-gate current). The two cascode bias
stacks add 50 uA, which is the 0.16 mW of extra power at tt. Start-up is 8 ns longer because v_casn
must come up before the tail line does.

While disabled, v_casp and the vbp copy go to vdd and v_casn to vss. The leg drains between a leg and its
cascode, which both turn off, are held at vss, and the CG source's drain at vdd, through the same long,
narrow holds as the signal nodes. A DC operating point with en low at ff_cold puts every new node within
20 nV of its rail.
