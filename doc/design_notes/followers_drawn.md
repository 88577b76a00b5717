# Followers drawn

litvane_sf is drawn by layout/core.py (draw_sf) at 77.9 x 42.9 um. The two current sources share one row in
a vdd well in the middle, MBP on the left and MBN on the right on a shared vdd stripe, so the row is its own
mirror image. Each follower sits in its own n-well on its output, outp's to the left and outn's to the right,
drawn as mirror images at the sources' mid-height. Every row ends in a dummy on the row's diffusion. The
device sizes are the schematic's (followers 300/0.4 in 20 fingers of 15 um, sources 504/0.5 in 14 of 36 um),
and the drawn junction areas equal the schematic's as and ad. The three Metal2 bands over the sources (vdd,
the outputs, vdd) are 11.53 um wide and 0.6 um apart, the space that M2.f asks beside a line over 10 um wide
along a run of more than 10 um.

| Pin | Metal | Where |
|---|---|---|
| outp, outn | Metal2 | the output track over each source, which runs on to its follower |
| vdd | Metal2 | the two vdd bands over the sources |
| vss | Metal2 | a spine up each side, the two joined by a Metal3 bar along the bottom |
| lp, ln, vbf | Metal2 | stubs from the gate buses down to the lower edge |

Every trunk is within the kit's current-density rule at 85 C with both vss spines fed from one side
(doc/results/trunk_widths.md).

## Failures on the way

- LVS refused the schematic, whose 20 fF wire estimates on outp and outn are ideal elements. They are
  removed. The whole amplifier's configurations simulate the extraction, which holds the wiring. Runs with
  `--schematic` (the crossings, margins and design benches) now see the output-well junctions but no wire
  load on the outputs.
- DRC found two slips in the first drawing. The Via2 cuts between the vss spines and the bar hung below
  the spines' ends (V2.c1), so the bar now lies within the spines. The vbf bus had Metal2 along its whole
  length, 0.27 um from the sources' vdd band, which is over 10 um wide (M2.f asks 0.6 um beside such a line
  along a run of more than 10 um), so Metal2 now covers only the stub of each gate bus, with its Via1 row
  there.

## Extracted wiring and the output wells

Magic finds 106.1 fF on each output (41.3 fF to vdd, 32.1 to vss, 19.9 to its own load node, 12.4 to vbf,
0.3 to the other output), against the 20 fF that the schematic estimated, and 29.5 fF on each load node.
outp and outn match to the last digit. Each output well is 20.62 x 19.22 um, so cells/litvane.spice carries
the kit's n-well to substrate diode at that size on each output (about 40 fF at 2.35 V, tt).

## Figures before and after

Whole amplifier (`signoff sim signoff/litvane.toml BENCH --corner CORNER`). The first column is the tree
before the drawing (followers from their schematic with the 20 fF estimates and no well). The second has
the followers extracted like the rest of the core, with the output wells added, from a drawing whose bands
over the sources were 0.4 um apart and gave 0.8 fF more on each output than the extraction above; these
benches were not run again on the present drawing.

| Figure | Corner | Followers from the schematic | Followers extracted |
|---|---|---|---|
| Bandwidth at +12 dB (ac) | ss_hot | 168.0 MHz | 177.0 MHz |
| Load nodes to outputs, -3 dB (ac) | ss_hot | 290.3 MHz | 294.0 MHz |
| Load stage, -3 dB (ac) | ss_hot | 275.6 MHz | 319.0 MHz |
| Fold stage, -3 dB (ac) | ss_hot | 188.2 MHz | 200.1 MHz |
| THD, 2 Vpp, 0 dB (thd) | ss_hot | -41.41 dBc | -41.46 dBc |
| 0 dB gain (gain) | tt | -0.038 dB | -0.038 dB |
| Steps (gain) | tt | 6.024, 6.036, 6.083 dB | 6.024, 6.036, 6.082 dB |
| Input noise at 10 MHz (noise) | ss_hot | 16.22 nV/rtHz | 16.21 nV/rtHz |

The bandwidth rises although the outputs carry more capacitance. The wiring is not the reason. With the
followers from the schematic and only the estimates traded for the wells, the ac bench gives 167.5 MHz.
Deleting the 19.9 fF between each load node and its output from the extraction leaves 176.7 MHz. Putting
the schematic's two follower instances (one device with ng=20) back into the extracted netlist gives
163.7 MHz, and the schematic's sources instead give 174.9 MHz. So the drawing itself costs about 4 MHz,
and the form of the follower device gains about 13 MHz: 20 fingers of 15 um (Magic's, and the merged
m=20) against the kit's PSP card with ng=20.

On the bench the two forms are close. At ss, 85 C, a follower into 2 pF has an input admittance of
-0.297 + j0.393 mS at 300 MHz with ng=20 and -0.303 + j0.388 mS with m=20, which differ by 2%. The
negative conductance is the follower's own, since its output lags its gate near the band edge. It is
set against the load's conductance of about 0.41 mS, so the load stage's bandwidth moves by much more
than the admittance does. The drawn fingers are what the chip has, so the extracted figure stands.
Note that the path's bandwidth leans on the followers' negative input conductance near 300 MHz. A load
with less damping, or followers with less margin, could peak there. The ac bench shows no peaking at
ss_hot, nor at ff_cold, where the extracted followers give 212.7 MHz.

The followers' own row (signoff/litvane_sf.toml, sf_cell bench, Magic's netlist of the cell) gives 331.2,
297.4 and 353.5 MHz at tt, ss_hot and ff_cold in the clean-clone CI run of commit 624b434 (limit 250 MHz),
against 288.0 MHz at ss_hot with the followers from the schematic and the wells added.
