# Matched pairs in the drawn V/I, summing stage and load

Every pair in the V/I, the summing stage and the load is now drawn so that its two sides carry the same
diffusion, the same well and the same wiring, and each is still common-centroid. The first drawing of these
cells matched the devices but not their surroundings: one side of each pair took the row ends or an extra
source stripe, and the V/I's sn well was 36% larger than its sp well. Each of those is a systematic
difference between two nodes that swing in antiphase, so it shows as second harmonic and offset, and no
mismatch sample can average it away.

## Layouts

**Load.** Each row is ABBA with one finger a unit, the A device outside. The sources are the row ends and
the middle, and each drain is a pair of end stripes on the two breaks between A and B, so lp and ln have
the same diffusion whatever the finger count. The dummies share the outer vdd stripes and have their gates
tied to that stripe, so LVS drops them. MD1 and MX1 are the outer devices, which puts lp on top and ln
below in both rows: each net has one outer and one inner Metal2 track and three gate runs. lp runs down
the left to its end of the shunt and ln down the right, as mirror images, with the ln spine taken up as
far as the lp one.

**Summing stage.** The units (source, drain, source) are in the order ABBA BAAB, which starts with A and
ends with B. fp and fn then have three islands each with the same stripes, and the two centroids meet
exactly even with the breaks counted. An end dummy sits on each end source stripe with its gate on that
source (fp at the left, fn at the right), so it is off and LVS drops it.

**V/I.** The V/I has four n-wells of one drawing in the order sn, sp, sp, sn. Each holds half of its MI
(five fingers) and half of its MS (one finger) side by side, with MS at mid-height of MI so that it reaches
both source tracks. The right two wells are mirrored left to right. The sn wells are also mirrored top to
bottom, so inp runs above the rows next to the sn track and inn below next to the sp track. The drain tracks
are 2.4 um high in the middle of the rows, which keeps their run across the four wells light.

## Well junctions

The extraction holds no n-well junction, so the top cell adds one on each V/I tail node. The kit's
ngspice models have one n-well to substrate diode, ddnwpsub (the isolation box's outer junction, in
diodes.lib). Its zero-bias figures (70 aF/um2 and 471 aF/um) are the ones the linear estimates were taken
from, so we now use the diode itself at the drawn size, two wells of 19.18 x 26.92 um on each node
(`mf=2`). It gives 171 fF at 0 V, 100 fF at the tail nodes' 1.9 V and 93 fF at 2.5 V (tt, AC at 1 MHz on
the model). A plain n-well has no buried layer under it, so the area term may be somewhat off, but the
bias dependence is now in the simulation.

## Before and after

Extracted with `signoff extract` (capacitance only). "Before" is the layout of commit 8230867. Diffusion
is the drawn diffusion on the net, dummies included. Wiring capacitance is everything the extraction puts
on the net.

| Load | lp before | ln before | lp after | ln after |
|---|---|---|---|---|
| Drain diffusion | 7.07 um2, 44.3 um | 3.95 um2, 22.3 um | 7.07 um2, 44.3 um | 7.07 um2, 44.3 um |
| Wiring to vss | 4.58 fF | 2.45 fF | 4.18 fF | 4.07 fF |
| Wiring to vdd | 12.21 fF | 8.12 fF | 9.09 fF | 9.09 fF |
| Wiring, whole net | 18.67 fF | 12.41 fF | 18.58 fF | 18.49 fF |
| Between lp and ln | 1.76 fF | | 5.22 fF | |

| Summing stage | fp before | fn before | fp after | fn after |
|---|---|---|---|---|
| Source diffusion | 24.20 um2, 144.8 um | 21.20 um2, 124.2 um | 28.00 um2, 165.6 um | 28.00 um2, 165.6 um |
| Wiring to vss | 3.97 fF | 1.02 fF | 1.74 fF | 1.75 fF |
| Wiring, whole net | 23.71 fF | 20.64 fF | 23.42 fF | 23.42 fF |
| Between fp and fn | 8.94 fF | | 10.63 fF | |

The drains lp and ln of the summing stage were already alike (15.20 um2 and 83.0 um each, 13.21 and 13.27 fF
before, 12.95 and 12.73 fF after, 0.83 fF between them both times).

| V/I | sp before | sn before | sp after | sn after |
|---|---|---|---|---|
| n-wells | 879.3 um2, 127.9 um (one) | 1197.2 um2, 230.2 um (two) | 1032.7 um2, 184.4 um (two) | 1032.7 um2, 184.4 um (two) |
| Well junction at 1.9 V | 70 fF (linear) | 113 fF (linear) | 100 fF (diode) | 100 fF (diode) |
| Diffusion of the node in the other node's well (MS drains) | 10.68 um2, 64.2 um | 5.97 um2, 32.2 um | 10.68 um2, 64.2 um | 10.68 um2, 64.2 um |
| Wiring, whole net | 103.30 fF | 114.11 fF | 108.37 fF | 107.88 fF |
| Between sp and sn | 39.30 fF | | 32.70 fF | |

| V/I | dp before | dn before | dp after | dn after |
|---|---|---|---|---|
| Drain diffusion | 41.80 um2, 223.8 um | 48.40 um2, 268.4 um | 48.40 um2, 268.4 um | 48.40 um2, 268.4 um |
| Wiring to vss | 0.71 fF | 0.71 fF | 0.51 fF | 0.51 fF |
| Wiring, whole net | 43.14 fF | 49.94 fF | 47.39 fF | 47.39 fF |
| Between dp and dn | 8.85 fF | | 10.81 fF | |

The tail nodes' wiring to vss is nil both times, because their tracks lie over the wells; their capacitance
to vss is the well junction. inp and inn now carry 59.61 and 59.62 fF (55.43 and 49.64 fF before). The V/I
is 85.4 x 30.3 um (2585 um2, was 53.9 x 46.6 um), the summing stage 20.3 x 13.5 um and the load is
unchanged at 37.7 x 21.6 um.

## Cell rows in the amplifier

Each cell's own row now runs in the whole amplifier, with that cell extracted and every other cell from its
schematic, through the bench surroundings every other bench uses (hybrid source and coupling capacitors,
replica DAC model, bias reference, ADC load), at the 0 dB code. The V/I bench builds the top cell's
connections itself with an ammeter on each V/I drain, so it repeats the top cell's well junction lines and
must follow them. The summing stage's resistance is driven by the replica DAC's own sources, one fold node
at a time, and the load's sweep comes in at the replica port and reaches the load through the summing
stage.

| Row (limit) | Earlier bench, earlier layout | This bench, earlier layout | This bench, this layout |
|---|---|---|---|
| vi_thd (at most -41 dBc), tt / ss_hot / ff_cold | -44.29 / -41.33 / -44.02 | -46.10 / -41.84 / -47.88 | -46.10 / -41.84 / -47.88 |
| V/I HD2, tt / ss_hot / ff_cold | -84.95 / -81.62 / -86.50 dBc | -86.11 / -82.36 / -88.04 dBc | -113.68 / -112.62 / -112.53 dBc |
| fold_input_resistance (at most 400 ohm), tt / ss_hot / ff_cold | 253.6 / 291.1 / 236.5 | | 259.0 / 278.8 / 253.0 |
| load_sweep_gap (at most 1 mV), tt / ss_hot / ff_cold | 0.028 / 0.026 / 0.026 | | 0.031 / 0.026 / 0.040 |

All figures are extracted, from `signoff run` of each cell's configuration (or `signoff sim` with the
same configuration pointed at the earlier layout). The THD is set by HD3 and does not move with the layout.
The layout's own second harmonic falls by about 28 dB: with the earlier layout the extraction's drain and
tail imbalance alone gives -82 dBc at ss_hot, with the same well junctions on both sides. The V/I's THD
is 2 to 4 dB lower at tt and ff_cold with the real neighbours than with the stand-in switch held at an
ideal 0.39 V. The schematic gives -41.88 dBc at ss_hot on the new bench.

With the load_latch fault applied (cross pair at alpha 2.4), the load's own row reads a gap of 2197 mV
at tt, and load_dc in the amplifier 1693 to 1903 mV over 20 samples.

## Problems met on the way

- The first load arrangement left the sources of each row open: only the dummies' Metal1 had tied the vdd
  stripes to the n-well ring, and with the dummies tied to their own stripes LVS found two vdd nets apart
  from the port. The vdd tracks now run out over both sides of the ring with vias.
- In that arrangement the cross row had ln on top, so lp had both outer tracks and ln both inner ones, and
  lp carried 19.21 fF against 16.90 fF on ln (extracted). Putting lp on top in both rows brought them to
  18.58 and 18.49 fF.
- The V/I's MI and MS rows side by side left their pSD 0.24 um apart (pSD.b asks 0.31). One implant now
  covers the gap.
- The first four-well V/I had both gate tracks below the rows, next to the sp track, and sp carried
  122.29 fF against 115.27 fF on sn (extracted). Mirroring the sn wells top to bottom, with inp above,
  gave 123.47 and 122.66 fF. The full-height drain tracks across 85 um of cell then put 67.1 fF on each
  drain, and narrowing them to 2.4 um brought that to 47.4 fF, and the tail nodes to 108.4 and 107.9 fF.
- The shunt's rppd body still extracts as a net of its own (6.6 fF to vss behind 1e15 ohm). The resistor
  itself is found correctly between lp and ln (l = 34 um, w = 1 um, bulk vss), so its heads, salicide
  block and EXTBlock are right. Magic 8.3.629 gives a resistor's body capacitance to a node that belongs
  to no terminal (its extraction rules say as much), and no drawing can tie that node without shorting
  the resistor. The kit's rppd model holds the body's capacitance to its bulk terminal already, so the
  floating 6.6 fF hangs on nothing that the simulation sees.
