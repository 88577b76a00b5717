# Line drivers drawn

litvane_atten_drive is drawn by layout/core.py (draw_drive) as one tile a gate line, stacked in the
attenuator's line order, with the predrivers, holds, slots and pair inverters in strips behind them. The
cell is 107.3 x 127.3 um. It is DRC and LVS clean, and `signoff run signoff/litvane_atten_drive.toml`
signs it off with its extraction in about 3 s. The amplifier's configurations now simulate the drivers from
that extraction, like every other drawn cell.

## Floorplan

Every strip is one row of devices on its own tap rail, nmos on the left and pmos in an n-well on the
right, with every gate on top. Rail stripes run down onto the rail. Every other stripe rises on Metal2,
and every gate bus on Metal1, to a Metal3 track of its net above the row. A gate's track lies above the
tracks of its own finger's stripes, because a stripe's riser passes the gate's Metal2 pad 0.4 um away,
and track_order() asserts that such an order exists.

| Region | Contents | Size |
|---|---|---|
| Tiles | 14 copies of litvane_atten_line, pitch 6.52 um, centred on the attenuator's lines | 30 x 91 um |
| Logic | predrivers (bottom), three holds, then the slots and pair inverters in three strips | 54 x 89 um |
| Bus | one Metal2 column for each of the 24 nets between the logic and the tiles | 13 um wide |
| Fan-out | one Metal3 column a line, then Metal2 at the line's own height to the right edge | 4 um wide |

A tile holds the two pull-downs and the sense nmos in one diffusion (fingers of 1 um), then the switch and
booster in one pmos diffusion, and the starve and sense pmos each in a diffusion of its own (0.5 um wide,
3.5 and 4 um long). early, late and the starve's gate (vss) leave on the left, the line on the right.
The hold loads are two fingers of 9 um (l = 10 um). vss runs up the left of each stack on Metal2 and vdd
on Metal4, and bars under both stacks join them. g0, g1 and g2 are on Metal3 at the left edge.

The right edge carries the 14 lines on Metal2 at the attenuator's line heights in its own frame (pass2a
at y = 17.475 um down to dump2d at 7.725 um, pitch 0.75 um, 0.45 um high), so a top cell can abut the two
cells at the same y origin. The attenuator's vss and vdd lines above and below them are not driven here.

## Line lengths

The drawn route from a tile's output to the right edge is 10.2 um for pass0 and dump0, growing by 5.8 um a
unit outward to 44.8 um for pass2a and dump2d. Pass and dump of one unit are mirror images about the
stack's centre, so each pair has the same length. The schematic's estimate was 8 um (2 fF).

The extracted wire capacitance of each line is below, summed over every other net (Magic, capacitance
only, from the extraction of `signoff run signoff/litvane_atten_drive.toml`). About 6 fF of it goes to vss,
3.4 fF to the line's own early input and up to 6.2 fF to a neighbouring line on the fan-out. Inner lines
have neighbours on both sides, so pass2b and dump2c carry the most although pass2a and dump2d are longer.

| Unit | Route | Pass line | Dump line |
|---|---|---|---|
| 0 | 10.2 um | 15.9 fF | 15.9 fF |
| 1a | 15.9 / 21.7 um | 19.4 fF | 17.4 fF |
| 1b | 15.9 / 21.7 um | 17.4 fF | 19.4 fF |
| 2a | 44.8 / 27.5 um | 21.7 fF | 21.5 fF |
| 2b | 39.0 / 33.2 um | 25.6 fF | 23.6 fF |
| 2c | 33.2 / 39.0 um | 23.5 fF | 25.6 fF |
| 2d | 27.5 / 44.8 um | 21.5 fF | 21.7 fF |

The route column gives the pass line's length, then the dump line's, where they differ.

## Short between the bus and the tiles' inputs

The first drawing ran both the logic's tracks and the tiles' inputs into the bus on Metal3. The two stacks
overlap in height, so a logic track reaching its column from the left met a tile input reaching a column
further left from the right, and late2 was shorted to off0, off1a and on2b. The tiles' inputs now drop to
Metal1 before the bus and cross it there, since the logic has no Metal1 in the bus.

## Extraction stall

An earlier extraction of this drawing stopped in ext2spice after about 424 devices and ran on for more than
12 CPU minutes, twice. It could not be made to happen again. The drawing of the commit that stalled is
polygon for polygon the same as the one here before the resizing below (both written by layout/core.py and
compared shape by shape), and `signoff extract signoff/litvane_atten_drive.toml litvane_atten_drive` went
through it three times in 2.5 to 3.9 s of CPU, with 427 devices, identical netlists and a unique LVS match.
No change to the drawing was needed for it, and the cause of the stall is not known. If it comes back, the
run's extract.log and flat.ext in the signoff log folder are the place to start.

## Slots slower than the hold on the drawn routes

With the first drawing extracted, the cell's own row failed at every corner: the lowest line was -0.276 V
at ff_cold, -0.235 V at tt and -0.177 V at ss_hot, against -0.035 V for the schematic at ff_cold (drive_cell,
`signoff run signoff/litvane_atten_drive.toml`, and `signoff sim ... --schematic` for the last). The pass
lines of g0 and g1 dipped after 111 to 000, when their hold had already released them.

The cause is the wire on the slots. Each slot's load node runs on a Metal3 track across its whole strip,
from the starved NMOS on the left to the starved PMOS on the right, and picks up 11 to 17 fF next to the
10 fF MOS load. The slot outputs carry another 40 fF of bus. The slots therefore took about twice as long,
while the holds, whose 0.5 pF load gained only 30 fF, kept their time. At ff_cold the last dump line
(dump2d) fell below 0.3 V 7.9 ns after the pin, but late0 had fallen through vdd/2 at 6.4 ns (5.4 and 5.8 ns
on the schematic). So the hold ended before the last units had turned on. The remaining dump lines were then
pulled down by the late pull-downs at the same moment the pass lines were let go, and the drains' kick pulled
the released lines below vss.

We made the slots' starved devices twice as wide (NMOS 1/2 um, PMOS 2.4/2 um) and the holds' loads 0.8 pF
(two fingers of 9/10 um instead of 5.5/10 um). On the first extraction with these sizes written into the
netlist (drive_cell deck run by hand on that netlist), dump2d was below 0.3 V at 7.3 ns and late0 fell at 9.3 ns at ff_cold, 12.7 and 15.2 ns at ss_hot.
Either change alone left the hold ending first (1.64 times the load gave 10.2 against 9.4 ns at ff_cold, and
the wider slots alone 7.3 against 6.4 ns). The redrawn cell signs off with its row met at every corner.

| drive_lines_low (extracted) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first drawing | -0.235 V | -0.177 V | -0.276 V |
| wider slots, 0.8 pF holds | -0.027 V | -0.024 V | -0.031 V |

A slot's NMOS and PMOS still lie a strip apart. Placing each slot's devices together would need rails and
wells that are split along a strip, which the strips do not have yet.

## The amplifier with the drawn drivers

The figures below are from `signoff sim signoff/litvane.toml code_change --corner CORNER`. Before, the
drivers were simulated from their schematic with the 2 fF line estimate and the old slot and hold sizes.
After, they come from their extraction, with the other drawn cells extracted in both runs. Every row holds.
The lowest line is now further from the -0.1 V row, and the longer holds cost about 12 ns of settling after
000 to 111, well inside the 100 ns row.

| Figure | ff_cold before | ff_cold after | tt before | tt after |
|---|---|---|---|---|
| lowest gate line | -0.0956 V | -0.0895 V | -0.0901 V | -0.0773 V |
| highest gate line over vdd | | 0.0895 V | | 0.0802 V |
| lowest V/I drain | 0.6505 V | 0.6815 V | 0.7209 V | 0.7545 V |
| shortest overlap | 4.69 ns | 6.74 ns | 6.15 ns | 8.43 ns |
| settling, worst change | 31.5 ns | 43.8 ns | 41.4 ns | 53.6 ns |

With the extracted drivers, `ac --corner ss_hot` gives 179.2 MHz of bandwidth and `gain --corner tt` a
0 dB code of -0.064 dB, steps of 6.02, 6.04 and 6.08 dB and a code error of 0.077 dB.
