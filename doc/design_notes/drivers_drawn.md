# Line drivers drawn

litvane_atten_drive is drawn by layout/core.py (draw_drive) as one tile a gate line, stacked in the
attenuator's line order, with the predrivers, holds, slots and pair inverters in strips behind them. The
cell is 107.3 x 114.1 um. It passes the kit's DRC, but its extraction does not finish yet (see the last
section), so LVS, the cell's own row and every simulation still use the schematic.

## Floorplan

Every strip is one row of devices on its own tap rail, nmos on the left and pmos in an n-well on the
right, with every gate on top. Rail stripes run down onto the rail. Every other stripe rises on Metal2,
and every gate bus on Metal1, to a Metal3 track of its net above the row. A gate's track lies above the
tracks of its own finger's stripes, because a stripe's riser passes the gate's Metal2 pad 0.4 um away,
and track_order() asserts that such an order exists.

| Region | Contents | Size |
|---|---|---|
| Tiles | 14 copies of litvane_atten_line, pitch 6.52 um, centred on the attenuator's lines | 30 x 91 um |
| Logic | predrivers (bottom), three holds, then the slots and pair inverters in three strips | 47 x 76 um |
| Bus | one Metal2 column for each of the 24 nets between the logic and the tiles | 13 um wide |
| Fan-out | one Metal3 column a line, then Metal2 at the line's own height to the right edge | 4 um wide |

A tile holds the two pull-downs and the sense nmos in one diffusion (fingers of 1 um), then the switch and
booster in one pmos diffusion, and the starve and sense pmos each in a diffusion of its own (0.5 um wide,
3.5 and 4 um long). early, late and the starve's gate (vss) leave on the left, the line on the right.
The hold loads are two fingers of 5.5 um (l = 10 um). vss runs up the left of each stack on Metal2 and vdd
on Metal4, and bars under both stacks join them. g0, g1 and g2 are on Metal3 at the left edge.

The right edge carries the 14 lines on Metal2 at the attenuator's line heights in its own frame (pass2a
at y = 17.475 um down to dump2d at 7.725 um, pitch 0.75 um, 0.45 um high), so a top cell can abut the two
cells at the same y origin. The attenuator's vss and vdd lines above and below them are not driven here.

## Line lengths

The drawn route from a tile's output to the right edge is 10.2 um for pass0 and dump0, growing by 5.8 um a
unit outward to 44.8 um for pass2a and dump2d. Pass and dump of one unit are mirror images about the
stack's centre, so each pair has the same length. The schematic's estimate was 8 um (2 fF). The
extracted capacitance is not yet known.

## Short between the bus and the tiles' inputs

The first drawing ran both the logic's tracks and the tiles' inputs into the bus on Metal3. The two stacks
overlap in height, so a logic track reaching its column from the left met a tile input reaching a column
further left from the right, and late2 was shorted to off0, off1a and on2b. The tiles' inputs now drop to
Metal1 before the bus and cross it there, since the logic has no Metal1 in the bus.

## Extraction stall

With the short removed, Magic's extraction through signoff/litvane_atten_drive.toml writes flat.ext in
seconds, but ext2spice then stops after about 424 devices and runs on for more than 12 CPU minutes. The
drawing with the short went through in 2 s. Until the cause is found, the cell stays out of the Makefile's
DRAWN and out of the [[cell]] lists, so the amplifier's configurations keep the schematic.
