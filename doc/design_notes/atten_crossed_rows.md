# Attenuator rows crossed between the sides

The first drawing of litvane_atten put every dp unit in the upper row and every dn unit in the lower one,
so a gradient across the rows became a side-to-side error in offset, HD2 and the unit split. Within each
row the f and g0 units sat either side of the centre, so their centroids were 9.4 um off it (67.41 and
86.29 um against 76.85 um). The gate lines have since been split to one pass and one dump line per unit
pair, which the old drawing did not have either.

## Floorplan

Every unit is now drawn as two half-units, one in each row, placed point-symmetric about the array's
centre. A half-unit is pass x2, own-dump x2, other-dump x2, pass x2 (four pass fingers and two of each dump
half), each pair of fingers on its own drain stripe between source stripes. Its partner in the other row is
drawn in mirror order, so the own-dump pair sits on the other side of the pass pairs there.

|  | left half | right half |
|---|---|---|
| upper row | dp, units g2a g1a g2b f g0 g2c g1b g2d from the outer end | dn, the same units mirrored |
| lower row | dn, units g2a g1a g2b f g0 g2c g1b g2d from the outer end | dp, the same units mirrored |

Each column holds a dp half and a dn half of the same unit pair, whose gate buses face each other across
the channel and are bridged on Metal1 onto their line. The 16 lines (vss, the seven pass lines, the seven
dump lines and vdd, top to bottom) each run only between their outermost bridges, and vss goes out to the
substrate ring on both sides. The end dummies of each half row sit on the row's diffusion with gate, source
and drain on the well net, so LVS drops them.

Each half row has its own n-well and n-tap row, so each side's well is two pieces of 79.42 x 8.58 um. The
two dp pieces are joined on Metal3 beside the centre line, and the two dn pieces on Metal3 on the other side
of it, where dn passes under the dp join on a short Metal4 jumper in the lower row. fp and fn keep their
tracks over both rows, fn on top, the well net in the middle and fp below, joined between the rows on
Metal3 over the substrate ring (fp on the left, fn on the right) as before.

## Centroids

Taken from the finger positions of the drawing, every group (f, g0, g1, g2), every side, and every unit's
pass device, own-dump half and other-dump half has its centroid at the array's centre in x and y. The
residual is zero to the drawing grid (below 1e-13 um as computed). Within one half-unit the dump pairs sit
one finger pitch (1.18 um) either side of the pass pairs' centroid, and the mirrored partner cancels it.

The order of the units along a half row is kept from the first drawing. Against a quadratic gradient
along the row, computed from the same finger positions for every order of the eight units, it has the
least error on the worst of the three steps (a tie, set by f and g0 in neighbouring columns), and no order
is better on all three steps.

## Before and after

Extracted wiring capacitance (Magic, capacitance only), in fF. Before is the extraction of the first
drawing, after is `signoff extract signoff/litvane_atten.toml litvane_atten` of this one. "Lines" is the
sum to every gate line.

| Net | to vss | to vdd | to the other drain | to fp | to fn | to lines | total, before | total, after |
|---|---|---|---|---|---|---|---|---|
| dp | 0.00 / 0.00 | 6.25 / 6.19 | 0.00 / 1.66 | 39.73 / 40.76 | 28.10 / 24.66 | 87.94 / 85.28 | 162.03 | 158.56 |
| dn | 0.00 / 0.00 | 6.45 / 6.20 | 0.00 / 1.66 | 28.10 / 24.62 | 39.73 / 40.71 | 87.94 / 85.29 | 162.22 | 158.47 |
| fp | 13.35 / 14.26 | 2.26 / 2.26 | | | 10.71 / 10.74 | 31.63 / 31.60 | 125.79 | 124.25 |
| fn | 6.81 / 7.76 | 8.77 / 6.29 | | 10.71 / 10.74 | | 31.63 / 32.94 | 125.76 | 123.09 |

Pairs are before / after; fp's and fn's coupling to dp and dn is in the dp and dn rows. fp and fn stay
within 0.9% of each other. The new dp to dn coupling (1.66 fF) comes from the two well joins beside the
centre line. The junction areas on fp and fn are unchanged (142.27 pm2 and 797.44 um each).

| Well (each side) | Area | Perimeter | Junction at 1.0 V |
|---|---|---|---|
| before, one piece | 1329.4 um2 | 327.0 um | 172 fF, linear estimate |
| after, two pieces | 1362.8 um2 | 352.0 um | 191 fF, kit's n-well junction model |

The cell is 163.5 x 32.1 um (5245 um2) against 157.6 x 27.0 um before; the 16 lines need the taller
channel. The gate lines carry 40 to 81 fF of wiring each (pass2a, the outermost unit's line, is the
highest), where the six shared lines carried 70 to 154 fF.

## Well junctions

The kit's diode models include the n-well to substrate junction of its isolation box (ddnwpsub, area,
sidewall and corner terms, reverse-biased), whose zero-bias figures are the 70 aF/um2 and 471 aF/um the
earlier linear estimate used. The top cell now instantiates it for each side's two well pieces
(`ddnwpsub w=79.42u l=8.58u mf=2`), so the load follows the V/I drain voltage. At 1.0 V it is 191 fF
(186 fF at 0 C), of which 8 fF is the model's corner term; the earlier method gave 183 fF for the new
wells. Leakage is 73 pA at 85 C.

## The array's own row among real cells

benches/atten_cell.sp now wires the schematic bias cell, V/I, line drivers, common-gate stage, load and
followers as the top cell does, with zero-volt ammeters on the array's drain and fold pins, the stimulus
file's hybrid, replica DAC and ADC load, and the code pins driven through 50 ohm with 1 ns edges. Each
code holds for 1 us, and the share is the change of the fold difference over the change of the drain
difference for a 0.5 V differential step at the hybrid (0.69 to 0.86 mA differential at the drains over
the corners). benches/atten_dc.sp is built the same way for all eight codes and two full-scale peaks,
with the fold nodes where the common-gate stage and the sinks put them.

| Step (atten_cell, litvane_atten extracted, `signoff run signoff/litvane_atten.toml`) | tt | ss_hot | ff_cold |
|---|---|---|---|
| -6 to 0 dB | 6.023 dB | 6.024 dB | 6.023 dB |
| 0 to +6 dB | 6.031 dB | 6.033 dB | 6.029 dB |
| +6 to +12 dB | 6.089 dB | 6.093 dB | 6.098 dB |

The whole amplifier on the drawn core (`signoff sim signoff/litvane.toml gain --corner tt`, the four core
cells extracted) gives -0.04 dB at the 0 dB code and steps of 6.024, 6.036 and 6.082 dB. The ac bench at
ss_hot gives 168.5 MHz at +12 dB. atten_dc (schematic) gives a least switch saturation margin of 0.35 V
at every code at tt and ss_hot, and 0.22 V at the 000 code's full-scale peak (1.79 mA on dp at tt).

## Problems met on the way

The first redraw used half-units with a drain stripe at each end (own-dump, pass x2, other-dump x2,
pass x2, own-dump), which centre the dump halves within each half-unit. The end dummies then had to sit
on the own fold node's drain stripe, with gate, source and drain all on fp or fn. Magic gave one such dummy
in each well the whole fold-node diffusion of that side's wells as its source area (108 pm2 and 844 um)
on top of every finger's own share, so the extracted netlist would have simulated a fold-to-drain junction
about twice the real one. The half-units were changed to the present order, which ends on source stripes
and lets the dummies tie to the well as before; LVS and the junction totals then matched the drawing.

mos_row joins neighbouring gate heads on one side into one bus when they share a net, even with other
fingers' heads on the other side between them. The two end dummies of a half row both face the tap row,
so they would have formed one Metal1 bus along the whole half row, across every source strap. The dummies
are therefore named apart and get a bus each.
