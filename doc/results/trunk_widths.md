# Trunk widths against the current-density rule

The kit's limits are in the SG13G2 Process Specification (Rev. 1.2), Section 2.15 "Maximum Current
Densities", rated for 11 years at 105 C: Metal1 1 mA/um above 0.36 um and 0.36 mA in all for 0.16 to
0.36 um, Metal2 to Metal4 2 mA/um above 0.3 um, 0.3 mA a contact and 0.4 mA a Via1, Via2 or Via3. The rule
is for DC (average) current, and 105 C covers our 85 C.

The currents come from the operating point of the whole amplifier at the 0 dB code with no input, on the
schematic (op bench of sweeps/crossings.toml with each device's current printed), at ss, 85 C, 3.0 V, wcs
(ss_hot), at ff, 85 C, 3.6 V, bcs, and at ff_cold (0 C, 3.6 V, bcs) for reference. The array hands all of the
V/I current to the fold nodes at every code, so the attenuator's figures hold for every code. Signal
moves a drain or fold trunk up to about 1.8 mA at the 0 dB code's full-scale peak, but averages to the DC
figure. Where a trunk's current depends on where the top cell joins it, the table takes the worst joint,
which puts the whole node through one track.

The fold nodes carry more than the array's current. Each fold sink draws 1.520 mA at ss_hot, 1.535 mA at
ff, 85 C and 1.511 mA at ff_cold (op bench, `isink_ma`, schematic), which is the array's 0.99 to 1.05 mA,
the common-gate stage's 0.31 to 0.38 mA and the replica port's 150 uA DC. Any trunk that can carry the
whole sink current, or the V/I tail's 1.05 mA, is therefore at least 0.77 um wide on Metal2 to Metal4
(1.535 mA at 2 mA/um) with at least four vias a level (1.6 mA).

| Cell | Trunk | Metal, width | DC current, mA (ss_hot / ff 85 C / ff_cold) | Limit, mA |
|---|---|---|---|---|
| litvane_atten | fp, fn fold track over each row | Metal2, 1.35 um | 1.52 / 1.54 / 1.51 (whole node) | 2.70 |
| litvane_atten | fp, fn link between the rows | Metal3, 0.80 um, 6 Via2 each end | 1.03 / 1.01 / 0.99 (the node less one row's array) | 1.60 (vias 2.4) |
| litvane_atten | dp, dn well track over each half row | Metal2, 1.35 um | 0.99 / 1.05 / 1.05 (whole side) | 2.70 |
| litvane_atten | dp, dn join between the rows | Metal3, 0.80 um, 6 Via2 each end | 0.49 / 0.52 / 0.52 (one half) | 1.60 (vias 2.4) |
| litvane_atten | dn jumper over the dp join | Metal4, 1.35 um, 6 Via3 each end | 0.49 / 0.52 / 0.52 | 2.70 (vias 2.4) |
| litvane_atten | n-tap row of each half row, beside the well track | Metal1, 0.36 um | up to 0.2 (its share beside the well track) | 0.36 |
| litvane_atten | source and drain stripe, two fingers | Metal1, 0.26 um, 17 contacts | 0.03 | 0.36 |
| litvane_vi | sn, sp source track | Metal2, 5.15 um | 0.99 / 1.05 / 1.05 | 10.3 |
| litvane_vi | dn, dp drain track | Metal2, 2.40 um | 0.99 / 1.05 / 1.05 | 4.80 |
| litvane_sum | lp, ln track | Metal2, 2.15 um | 0.38 / 0.34 / 0.31 | 4.30 |
| litvane_sum | fp, fn track | Metal2, 2.15 um | 1.52 / 1.54 / 1.51 (whole node) | 4.30 |
| litvane_load | lp, ln track over the diodes | Metal2, 1.835 um | 0.24 / 0.21 / 0.19 | 3.67 |
| litvane_load | vdd track over the diodes, pin | Metal2, 1.83 um | 0.77 / 0.68 / 0.63 (whole load) | 3.66 |
| litvane_load | lp, ln track over the cross pair | Metal2, 0.965 um | 0.14 / 0.13 / 0.12 | 1.93 |
| litvane_load | vdd track over the cross pair, pin | Metal2, 0.97 um | 0.77 / 0.68 / 0.63 (whole load) | 1.94 |
| litvane_load | vdd strap between the two tracks | Metal3, 0.80 um, 4 Via2 on the cross track, 8 on the diodes' | 0.48 / 0.42 / 0.39 (the diodes, fed from the cross track) | 1.60 (vias 1.6) |
| litvane_load | lp, ln spine to the shunt | Metal2, 0.60 um | none (the shunt carries signal only) | 1.20 |
| litvane_load | vdd n-tap ring, beside the strap | Metal1, 0.36 um | at most 0.24 / 0.21 / 0.20 (half the diodes' current a side) | 0.36 |
| litvane_sf | vss band over each follower, two a follower | Metal2, 4.67 um | 0.63 / 0.65 / not run (the whole follower, the worst joint) | 9.33 |
| litvane_sf | output band over each follower, on to the sources | Metal2, 4.67 um | 0.63 / 0.65 / not run | 9.33 |
| litvane_sf | output track over each source | Metal2, 11.53 um | 0.63 / 0.65 / not run | 23.1 |
| litvane_sf | vdd band over the sources, pin, two | Metal2, 11.53 um | 1.25 / 1.31 / not run (both followers) | 23.1 |
| litvane_sf | vss spine up each side, pin | Metal2, 1.00 um | 1.25 / 1.31 / not run (both followers, fed from one side) | 2.00 |
| litvane_sf | vss bar joining the spines | Metal3, 1.00 um, 4 Via2 each end | 0.63 / 0.65 / not run (the far follower) | 2.00 (vias 1.6) |
| litvane_sf | source and drain stripe, two fingers | Metal1, 0.26 um, 44 contacts (follower) and 106 (source) | 0.07 / 0.09 / not run | 0.36 |
| litvane_bias | fp, fn and nsinkp, nsinkn tracks and columns | Metal2 or Metal3, 1.0 um, at least 4 Via2 a level | 1.52 / 1.54 / not run (a whole sink) | 2.00 (vias 1.6) |
| litvane_bias | sp, sn and ntailp, ntailn tracks and columns | Metal2 or Metal3, 1.0 um, at least 4 Via2 a level | 1.05 / not run / not run (a whole tail) | 2.00 (vias 1.6) |
| litvane_bias | vss trunk | Metal2, 2.4 um | both sinks and the legs, about 3.2 | 4.8 |
| litvane_bias | vdd trunk | Metal2, 1.8 um | both tails, the legs and the follower line, about 2.3 | 3.6 |
| litvane_bias | sink and tail resistor heads | Metal1, 0.30 um, a stub every 3 um | at most 0.2 a piece | 0.36 |

Every trunk is within the rule. The load's vdd pin is on its two Metal2 vdd tracks, which a Metal3 strap
joins in the middle of the cell, so the top cell can feed either track. The n-tap ring is no longer a
supply path: it only runs beside the strap between the two tracks, and even with the strap left out it would
take at most half of the diodes' 0.48 mA a side. Before, the pin was on the ring's 0.36 um of Metal1, and
each side of the ring would have carried half of the load's 0.77 mA at ss_hot, 6% over its 0.36 mA. The
attenuator's tap rows run beside the well tracks and take about a fifth of what runs along them, by the
ratio of the two metals' sheet resistances (110 and 88 mOhm/sq) and widths.

The followers' currents are the source currents of the op bench of sweeps/datasheet.toml (`i_followp_ua`,
schematic) at ss_hot and at ff, 85 C, 3.6 V, bcs (`--at temp=85` on its ff_cold corner): 625 and 653 uA a
side. Their n-tap rings carry no DC current, because each band meets its ring only where the ring is the
band's own net.

The widths of litvane_vi, litvane_sum, litvane_load, litvane_sf and litvane_bias are those that layout/core.py draws at the time
of writing; the currents do not depend on the drawing.
