# Attenuator diffusion ends and gate lines

Each of the attenuator's four pieces (one side's half row) is one continuous diffusion of eight half-units,
pass x2, own-dump x2, other-dump x2, pass x2, with the well net on every source stripe. The pieces now end
in two dummies instead of one at both ends, at the cell's outer edge and at the gap between the wells
alike, and every gate line runs over the whole channel out to the cell's left edge, where the line drivers
will sit.

## Diffusion ends and well edges

With one dummy, the first active gate of the end half-units (g2a at the outer ends, g2d beside the well
gap) was 1.52 um from the end of the diffusion and 2.14 um from the well's edge along the row, and that
gate was always a pass finger. With two dummies it is 2.70 um and 3.32 um. Within an end half-unit the pass
pairs are the first and fourth pair from the end and the two dump pairs the second and third, so pass and
dump have the same mean distance from the end, and a length-of-diffusion or well-proximity shift that
falls off linearly along the row cancels between them. What is left is the curvature of that fall-off,
and the own-dump pair sitting one pair (2.36 um) nearer the end than the other-dump pair. Both are the same
in the dp and dn halves of a unit pair, because every half has its mirror image about the array's centre,
so they can move a unit's weight but not offset one side against the other. Both ends of a piece now
look alike (two dummies, then the well's edge 0.62 um on), and the unit order puts g2a and g2d, g1a and g1b,
g2b and g2c, and f and g0 at the same distance from their nearest end. The inner units see the ends only
through the tail of the effect, where their pass and dump fingers differ by a tenth as much (0.0025 per um
for g1a in the scale below).

The kit's sg13_hv_pmos card sets its stress and well-proximity parameters to zero, so no simulation here
shows either effect. As a scale, with the usual 1/(SA + L/2) dependence of the stress terms the difference
between an end unit's pass and dump fingers falls from 0.089 to 0.042 per um, against 0.025 per um for a
finger in the middle of the row. A third dummy would take it to 0.024 per um for another 4.7 um of width.

## Gate lines

Before, each line ran only between its outermost bridges, so the line lengths followed the unit order:
19.7 um for dump2d up to 156.6 um for pass2a, and only vss reached the cell's edge. Now every pass and dump
line runs the same 166.0 um, from the outer edge of the substrate ring to the end of the rows, crosses the
same bridges, and ends at the left edge for the drivers. vss still lands on both sides of the ring
(167.7 um), and vdd, the fixed unit's dump gate, runs like the others.

Extracted wiring capacitance of each line (Magic, capacitance only, `signoff extract` of litvane_atten),
in fF:

| Line | Length before, um | Before | After |
|---|---|---|---|
| pass0 | 81.0 | 60.17 | 96.06 |
| dump0 | 76.3 | 58.82 | 91.88 |
| pass1a | 137.7 | 59.98 | 96.06 |
| dump1a | 133.0 | 60.72 | 91.88 |
| pass1b | 43.3 | 52.27 | 96.06 |
| dump1b | 38.6 | 46.47 | 91.88 |
| pass2a | 156.6 | 81.31 | 94.90 |
| dump2a | 151.8 | 65.28 | 91.91 |
| pass2b | 118.8 | 70.16 | 96.07 |
| dump2b | 114.1 | 64.19 | 91.89 |
| pass2c | 62.2 | 54.67 | 96.06 |
| dump2c | 57.4 | 48.94 | 91.89 |
| pass2d | 24.4 | 44.71 | 94.98 |
| dump2d | 19.7 | 40.19 | 91.95 |
| vdd | 95.2 | 47.36 | 75.68 |
| vss | 163.0 | 144.35 | 151.57 |

The spread falls from 40.2 to 81.3 fF to 91.9 to 96.1 fF. Each pass line carries about 4 fF more than its
dump line because a half-unit has two pass gate buses against one dump bus, so a pass line has twice as
many bridge edges. pass2a and pass2d, the end units' pass lines, carry 1.1 fF less than the other pass
lines. Every neighbouring pair of lines now couples by 26 fF, which is the price of equal lines.

The other nets move little: dp and dn go from 158.56 and 158.47 fF to 160.38 and 160.32 fF, and fp and fn
from 124.25 and 123.09 fF to 126.83 and 126.27 fF.

## Size and wells

The cell grows from 163.5 x 32.1 um to 168.2 x 32.1 um (5397 um2). Each well piece grows from
79.42 x 8.58 um to 81.78 x 8.58 um, and the top cell's and the atten_cell bench's well junction lines
follow. The atten_cell bench now carries the top cell's four well junctions, which it lacked.

## Rows with the new drawing

All figures are extracted. The attenuator's own row is from `signoff run signoff/litvane_atten.toml`, where
DRC and LVS pass. The amplifier's rows are from `signoff sim signoff/litvane.toml BENCH --corner C` with the
whole core extracted. "Before" is the README's figure for the earlier drawing, which gives the worst
corner and the range over the four corners.

| Row | Before | After |
|---|---|---|
| atten_cell steps, tt / ss_hot / ff_cold | 6.02 to 6.10 dB | 6.023 to 6.089 / 6.024 to 6.093 / 6.023 to 6.098 dB |
| gain bench steps, tt | 6.024 to 6.025 / 6.032 to 6.037 / 6.067 to 6.088 dB (four corners) | 6.024 / 6.036 / 6.082 dB |
| gain bench steps, ss_hot | 6.025 / 6.037 / 6.088 dB | 6.025 / 6.037 / 6.088 dB |
| 0 dB code gain, ss_hot | -0.49 dB | -0.49 dB |
| THD, tt | -44.8 to -41.4 dBc (four corners) | -44.76 dBc |
| THD, ss_hot | -41.4 dBc | -41.41 dBc |
| Bandwidth at +12 dB, ss_hot | 168.5 MHz | 168.1 MHz |

The steps and the THD do not move. The AC bench has no noise of its own, so the bandwidth's fall of
0.4 MHz is the drawing's: the fold nodes carry 2.6 and 3.2 fF more wiring and the drains' wells are 3%
larger. The fold pole alone is now at 188.3 MHz (ss_hot), and the row keeps 18.1 MHz of margin.

## Line edges

The atten_edges bench (tt) takes the attenuator's netlist from the configuration, so it runs on the
extraction unless given --schematic. The schematic has no line wiring beyond the drivers' own 10 fF
estimate; the extraction has the lines above, and that estimate on top of them. Turn-on is timed from each
line's slot output to the line crossing 0.3 V.

| atten_edges, tt | Schematic attenuator | Extracted attenuator |
|---|---|---|
| Slowest turn-on edge | 0.534 ns | 0.597 ns |
| Turn-on edges of the pass lines | 0.492 to 0.534 ns | 0.549 to 0.597 ns |
| Turn-on edges of the dump lines | 0.473 to 0.484 ns | 0.520 to 0.546 ns |
| Shortest make-before-break overlap | 18.6 ns | 19.4 ns |
| Smallest turn-off to turn-on ratio | 22.5 | 20.7 |
| Hold margin | 3.82 ns | 3.78 ns |

The lines' wiring slows every turn-on edge by 36 to 72 ps. The pass lines' edges spread over 48 ps
against 42 ps on the schematic, so nearly all of the spread is the drivers' own and the equal lines add
little to it. Every overlap and margin keeps its sign with room to spare.

## Problems met on the way

- The first version of the line drawing asserted that every line had at least one bridge. The layout_slip
  fault straps the g0 unit's dump fingers to pass0, so dump0 has no bridge; the assertion stopped the build,
  and signoff counts a fault whose build fails as not caught. The assertion was removed. dump0 is then drawn
  but reaches no gate, and LVS catches the fault as it should.

## Effect on the code change

The full-length lines carry about 92 to 96 fF each, against 40 to 81 fF before, and the line drivers' wire
estimate went from 10 to 2 fF a line, since the run across the array is now in the attenuator's extraction.
The heavier lines couple more of each edge into their neighbours: in the code_change bench (CI run, extracted
core) the lines now reach 0.086 V above vdd and 0.075 V below vss at ff_cold, against 0.044 and 0.058 V
before, within the 0.1 V rows. The lowest V/I drain (0.71 V) and the settling (63.1 ns at ss_hot) hardly move.
