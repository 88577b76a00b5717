# Code change: release, hold nodes and pin skew

After a code change the units that turn off are released by their bit's hold and pulled up by a
current-starved device until the sense inverter trips the booster. We now starve them with a 0.5/3.5 um
PMOS (7 um before), so the booster takes over about 10 ns sooner, and the holds' late and inverted late
nodes have 2/1 um pull-downs (0.5/2 um before), so the lines falling at their slots kick them by about
40 mV instead of 0.2 V. No device was added: litvane_atten_drive still has 187 MOS devices. The slowest
change is still 000 to 111, and its settling drops from 53.6 to 41.8 ns at tt and from 63.1 to 55.2 ns at
ss_hot. The code pins may be skewed by up to 0.5 ns against each other. Every figure below is from the
code_change bench on the extracted core (`signoff sim signoff/litvane.toml code_change --corner CORNER`).

## Bench

The bench has four change records, 512 ns each, with the pins driven through 50 ohm with 1 ns edges at
128 and 320 ns:

| Record | Changes |
|---|---|
| 111000 | 111 to 000, 000 to 111 |
| 001011 | 001 to 011, 011 to 001 |
| 011100 | 011 to 100, 100 to 011, pins together |
| 011100_skew | 011 to 100 with g2 `skew` ahead of g0 and g1, 100 to 011 with g2 `skew` behind them |

The reference for each change is a run held at the new code for two tone periods (128 ns). The first
period is its settling and the second is repeated through the 192 ns after the change, which is exact
because every change falls on a rising zero crossing of the 15.625 MHz tone, a whole number of periods
from the start. Against held runs of the full 512 ns, the tiled reference differs by at most 0.029 mV at
tt and 0.057 mV at ff_cold over every change's interval (one run per corner with both, drivers as before
this note), far under the 10 mV band. With eight changes instead of four, the bench costs 166 to 168 s
of CPU at ss_cold and ss_hot, about what the four-change bench with its full-length held runs cost.
Settling is counted from the first code pin to cross vdd/2, so the skewed changes include their skew.

## Pin skew

A slot is a starved inverter and an inverter, so a rising code bit passes slow falling nodes and a
falling bit slow rising ones. At ff_cold a slot is 0.63 to 0.71 ns on a rising bit and 0.75 to 0.84 ns
on a falling one, and the dump lines pass one inverter more than the pass lines. When g2 rises while g1
and g0 fall (011 to 100), pass2a therefore turns on 0.27 ns after dump1b instead of a slot later. With
g2 1 ns ahead, dump1a and pass2a turn on 0.02 ns apart and so do dump1b and pass2b, dn falls to 0.560 V,
and dump0, which has just turned on and is held by its early pull-down alone, is pulled to -0.105 V
against the -0.1 V row (drivers as before). With g2 0.5 ns ahead the same change gives 0.650 V and
-0.074 V (a run of the skewed record alone). A 6 um early pull-down did not help (-0.107 V at 1 ns,
with the other changes of this note), so the skew limit is 0.5 ns, and the bench's skewed record uses
exactly that. The margin is small: the lowest line is -0.090 V at tt with g2 0.5 ns ahead, and -0.096 V
at ff_cold with the pins together.

## Hold nodes

Late and inverted late drive the gates of the 8 um late pull-downs of up to four lines. When a line
falls at its slot, its late pull-down is off and its gate node is held only by the hold's own pull-down,
so the line's edge couples it below vss. With 0.5/2 um pull-downs the nodes reached -0.213 V at tt and
-0.216 V at ff_cold. In the variant runs below, whose 6 um early pull-downs made the lines fall faster,
0.5/2 um gave -0.268 V at tt, 1/1 um -0.093 V and 2/1 um -0.049 V (tt and ss_hot alike). A stronger
pull-down also lets the node fall sooner when the hold ends, so the lines are released a little
earlier. With the 3.5 um starve, 2/1 um against 1/1 um moved the worst settling from 40.3 to 41.9 ns at
tt and from 54.5 to 55.3 ns at ss_hot. We keep 2/1 um, which holds the nodes within 38 mV of vss at every
corner with the final drivers, at a cost of 0.8 to 1.6 ns of settling against 1/1 um.

## Release after 000 to 111

At 000 to 111 the pass lines fall in their slots within 7 ns, but the dump lines stay down until the
holds end and then rise through the switches' conducting range at about 35 mV/ns, so every unit shares
its current between its pass and dump switches for 20 ns or more. The output follows that handover (-470
mV from the held run at +16 ns, -12 mV at +30 ns, tt, first row of the table below). At +35 ns the sense
inverters of all seven dump lines trip together and the boosters take them from 0.7 V to vdd within 4 ns.
Their gate overlap lifts the fold nodes, and the output moves by -189 mV at +42 ns and is back within 10
mV at +54 ns.

Three variants were tried, each on drivers with 6 um early pull-downs and 1/1 um hold pull-downs (the
6 um pull-downs alone moved the worst settling by 0.1 ns at tt and ss_hot and were not kept). The bump is
the largest error after the first dump line passes 1.5 V, and the settling is the worst over the eight
changes.

| Variant | Bump, tt | Settling, tt | Bump, ss_hot | Settling, ss_hot |
|---|---|---|---|---|
| none (starve 0.5/7 um, booster 2 um) | -189 mV | 54.2 ns | -94 mV | 63.3 ns |
| smaller booster, 0.7 um | -100 mV | 56.0 ns | -42 mV | 63.9 ns |
| faster starve, 0.5/3.5 um | +243 mV (still in the handover) | 40.3 ns | -102 mV | 54.5 ns |
| faster starve and a 1 um booster | +137 mV (still in the handover) | 42.0 ns | -77 mV | 55.9 ns |

The smaller booster halves the bump, because the same overlap charge reaches the fold nodes over a longer
time, but the last line reaches vdd later and the settling grows. The faster starve does not make the
bump smaller. It brings the booster in about 10 ns sooner (+25 ns at tt, +38 ns at ss_hot, against +35
and +55 ns), while the handover is still ending, so the bump adds to an error that is decaying anyway
and both are over sooner. Adding a 1 um booster to it spreads the bump out again and costs 1.4 to 1.7 ns.
We keep the faster starve alone. The turning-off lines still rise together, and their overlap charge
still lifts the fold nodes together. A release a slot apart for every unit needs a hold per unit pair,
which the design note "Code change with opposite and skewed pins" found too costly in devices.

## Results

With the 3.5 um starve and 2/1 um hold pull-downs, `skew` = 0.5 ns, extracted core:

| Change (lowest V/I drain, V / lowest line, V / settling, ns) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 111 to 000 | 0.787 / -0.072 / 26.8 | 0.883 / -0.062 / 29.1 | 0.819 / -0.070 / 25.0 | 0.718 / -0.075 / 22.7 |
| 000 to 111 | 0.788 / -0.066 / 41.8 | 0.885 / -0.057 / 46.8 | 0.821 / -0.064 / 55.2 | 0.715 / -0.067 / 31.1 |
| 001 to 011 | 0.870 / -0.065 / 22.8 | 0.963 / -0.057 / 24.9 | 0.915 / -0.065 / 48.7 | 0.795 / -0.066 / 26.9 |
| 011 to 001 | 0.868 / -0.070 / 17.5 | 0.961 / -0.060 / 19.4 | 0.911 / -0.068 / 25.6 | 0.797 / -0.071 / 22.3 |
| 011 to 100 | 0.788 / -0.072 / 32.5 | 0.885 / -0.066 / 40.6 | 0.821 / -0.069 / 51.3 | 0.671 / -0.096 / 28.0 |
| 100 to 011 | 0.788 / -0.070 / 31.7 | 0.884 / -0.060 / 30.4 | 0.820 / -0.067 / 48.5 | 0.720 / -0.072 / 27.1 |
| 011 to 100, g2 0.5 ns ahead | 0.721 / -0.090 / 32.7 | 0.845 / -0.073 / 40.1 | 0.822 / -0.084 / 51.4 | 0.651 / -0.074 / 28.3 |
| 100 to 011, g2 0.5 ns late | 0.786 / -0.070 / 31.7 | 0.883 / -0.060 / 30.8 | 0.819 / -0.067 / 48.6 | 0.718 / -0.072 / 27.0 |

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest hold node | -0.036 V | -0.035 V | -0.037 V | -0.038 V |
| shortest make-before-break overlap | 6.1 ns | 7.0 ns | 9.1 ns | 4.7 ns |
| highest line above vdd | 0.078 V | 0.071 V | 0.070 V | 0.087 V |
| lowest n-well (dn) | 0.721 V | 0.845 V | 0.819 V | 0.651 V |
| CPU of the run | 224 s | 222 s | 206 s | 237 s |

Before these changes (bench with g2 1 ns skewed, same core) the worst settling was 53.6, 58.9, 63.9 and
43.5 ns, and the shortest overlap 16.8, 18.5, 24.1 and 13.3 ns. The overlap is shorter now because the
turning-off lines reach 0.3 V sooner, but it stays 4.7 ns or more. At ff_cold the boosters now trip
while the handover of 000 to 111 is still under way, and the largest difference from the held run grows
from 427 to 656 mV for about 2 ns at +22 ns. It is over within the settling time above, and no row
holds it. The CPU figures were taken with other simulations on the machine. The same bench took 166 to
168 s at ss_cold and ss_hot on the earlier drivers with a lighter load, and the device count is the same.
