# THD and bandwidth stretch rows

The specification's two stretch rows ask for THD of at most -45 dBc (2 Vpp differential at 15.625 MHz, 0 dB
code) and a -3 dB bandwidth of at least 250 MHz (+12 dB code, 50 ohm source, 1 pF load) at every corner. The
locked configuration on the extracted core gives -43.9, -42.7, -40.8 and -41.6 dBc at tt, ss_cold, ss_hot and
ff_cold, and 172 MHz (ss_hot) to 204 MHz (ff_cold). We tried three design changes for each row. None
reaches its row while every binding row holds at every corner, so the cells are unchanged.

Changes to a drawn cell (V/I, attenuator, summing stage, load) were simulated on the schematic, because the
layout was not redrawn. Changes to the top cell, the bias cell or the followers were simulated on the
extracted core. The schematic and the extracted core agree closely on both rows before any change:

| Corner | THD, schematic | THD, extracted | Bandwidth, schematic | Bandwidth, extracted |
|---|---|---|---|---|
| tt | -43.8 dBc | -43.9 dBc | 190.8 MHz | 191.2 MHz |
| ss_cold | -42.5 dBc | -42.7 dBc | 190.4 MHz | 189.9 MHz |
| ss_hot | -40.6 dBc | -40.8 dBc | 171.8 MHz | 171.6 MHz |
| ff_cold | -41.6 dBc | -41.6 dBc | 203.5 MHz | 204.4 MHz |

Every figure below comes from `signoff sim` of one bench at one corner (thd, ac, gain, noise, power, load_dc,
mc), on the netlist named in each table.

## What limits THD

The output's third harmonic has two parts that behave differently over the corners. We split it by re-running
the thd bench with the V/I drain currents and the common-gate currents saved as well (schematic), and took
the phase of each third harmonic against the cube of its fundamental. A phase of 180 degrees is plain
compression, and -90 degrees is a term in quadrature that lags.

| Corner | V/I current HD3 | Common-gate current HD3 | Output HD3 | Output, in phase | Output, quadrature |
|---|---|---|---|---|---|
| tt | -48.1 dBc, 180 deg | -42.0 dBc, -133 deg | -44.4 dBc, -91 deg | below -70 dBc | -44.4 dBc |
| ss_cold | -43.1 dBc, -179 deg | -39.5 dBc, -144 deg | -43.1 dBc, -110 deg | -52.4 dBc, compressing | -43.6 dBc |
| ss_hot | -42.7 dBc, -179 deg | -39.5 dBc, -151 deg | -41.0 dBc, -148 deg | -42.5 dBc, compressing | -46.5 dBc |
| ff_cold | -50.2 dBc, 177 deg | -41.3 dBc, -127 deg | -42.1 dBc, -80 deg | -57.3 dBc, expanding | -42.2 dBc |

The quadrature part is added between the V/I and the common-gate pair (-42.7 to -45.4 dBc at about
-105 degrees), and the load passes it on unchanged because its expansion only cancels terms in phase. It comes
from the V/I drain nodes. At the 0 dB code each side's V/I current swings by about 80% of its 1 mA tail, and
it is shared by eight saturated switch units, so the drain voltage follows their source-gate voltage, which
goes as the square root of the unit current and bends sharply near the trough. The drain carries about 2.4 pF
per side (the switches' gates, the off devices' gates over the well, the n-well estimate and the V/I drain),
and the current into it is the derivative of that voltage. Its third harmonic lags by 90 degrees and grows
with the drain capacitance and with the relative current swing, which is largest at ff_cold.

The in-phase part is the V/I's compression left over after the load's expansion. The V/I current compresses
at -43 dBc at both 3.0 V corners against -48 to -50 dBc at tt and ff_cold, and the load's expansion is weaker
when hot (design note "THD at the slow corners"). ss_hot is therefore set by compression and ff_cold by the
quadrature term, and the two have to be lowered separately.

## What limits the bandwidth

At ss_hot the path is 8.9 dB down at 250 MHz (ac bench with the node voltages printed, schematic). The input
side loses 2.2 dB at the V/I drains and 2.7 dB from the drains to the fold nodes, the load 1.6 dB and the
followers 2.4 dB. The V/I drain pole is near 300 MHz, from about 224 ohm (eight passing units' 1/gm at
+12 dB) against the 2.4 pF above. About half of that capacitance is the off dump halves' gates, which sit
in accumulation over the well at vdd. The load (2.4 kOhm per side) and the followers (about 220 ohm into 2 pF
per side) each sit near 290 MHz. Every one of the three stages would need about twice its bandwidth, or a
zero has to give back about 6 dB near 250 MHz, to reach the row.

## THD attempts

| Attempt | Change | Estimate | tt | ss_cold | ss_hot | ff_cold | Cost on the binding rows |
|---|---|---|---|---|---|---|---|
| Baseline, extracted | | | -43.9 dBc | -42.7 dBc | -40.8 dBc | -41.6 dBc | |
| 1, extracted | V/I tail degeneration 150 to 50 ohm, with the tail and common-gate reference resistors 3 to 1 kOhm, for 0.1 V more tail headroom at 3.0 V | V/I compression at 3.0 V near tt's, ss_hot about -44 dBc, tt and ff_cold unchanged | -44.0 dBc | -43.3 dBc | -42.0 dBc | -41.3 dBc | none: 0 dB gain -0.37 to +0.63 dB, steps up to 6.093 dB, 171.4 MHz at ss_hot, 16.1 nV/rtHz, 13.75 mW |
| 2, schematic | attenuator switches 0.6 um long at the same W/L (pass 35.1 um, dump halves 17.55 um) | 44% less switch gate area on the V/I drains, quadrature term 3.5 dB lower | -45.4 dBc | -44.2 dBc | -41.4 dBc | -43.1 dBc | +6 to +12 dB step up to 6.138 dB (ff_cold), 0 dB gain -0.51 to +0.50 dB, noise and power unchanged, bandwidth up to 185.3 MHz at ss_hot |
| 3, schematic | attempt 1, switches 0.5 um long at the same W/L, and V/I at 300/1.5 um (Ws 42.9 um) | V/I compression about 2 dB lower when hot, quadrature term 5 dB lower, about -44 dBc at ss_hot and ff_cold | -45.9 dBc | -45.8 dBc | -43.8 dBc | -43.4 dBc | 0 dB gain 0.5 dB lower (-1.02 dB at ss_hot), step up to 6.207 dB (ff_cold), 17.1 nV/rtHz at ss_hot, 13.75 mW |

The tails were not the main cause. On the schematic at ss_hot, attempt 1 lowers the V/I current's HD3 by
only 0.7 dB, to -43.5 dBc. Its extracted runs also show HD2 rising from -69 to -63 dBc at every corner,
which the schematic does not show, so the drawn V/I's asymmetry matters more with the lighter degeneration.

Shorter switches work as expected on the quadrature term. At ff_cold attempt 2 lowers the term added before
the common-gate pair from -42.7 to -45.4 dBc, and the 0.5 um switches of the bandwidth attempts bring ff_cold
to -44.0 dBc. The price is the switches' output conductance on the +6 to +12 dB step (design note "Step error
from the switches' output conductance").

Attempt 3 is the best, with tt and ss_cold inside the row. At ss_hot the V/I still compresses (V/I current
HD3 -44.6 dBc, output -44.7 dBc at -150 degrees). At ff_cold the V/I is now so linear (-55 dBc) that the
load's expansion shows through (output in phase -48.8 dBc, expanding), and the wider V/I drains add back part
of the quadrature term (-45.7 dBc). A different alpha would move both corners the same way, so it cannot
close the gap alone.

Best figure: -43.4 dBc worst case (attempt 3, ff_cold, schematic), against -40.8 dBc today.

## Bandwidth attempts

| Attempt | Change | Estimate at ss_hot | tt | ss_cold | ss_hot | ff_cold | Cost on the binding rows |
|---|---|---|---|---|---|---|---|
| Baseline, extracted | | | 191.2 MHz | 189.9 MHz | 171.6 MHz | 204.4 MHz | |
| 1, extracted | 1.5 pF cap_cmim across the V/I's source nodes sp and sn in the top cell, a zero that bypasses the split pair's degeneration | 2.5 to 4 dB of lift at 250 MHz, 210 to 225 MHz | 242.3 MHz | 244.2 MHz | 222.2 MHz | 253.2 MHz | THD -38.6, -37.7, -38.0 and -37.3 dBc, so the THD row fails at three corners; peaking 1.0 to 1.4 dB; gain, noise and power unchanged |
| 2, schematic | attenuator switches 0.5 um long at the same W/L (pass 29.25 um, dump halves 14.625 um) | switch share of the V/I drain capacitance down to 39%, about 190 MHz | 210.3 MHz | 208.0 MHz | 190.0 MHz | 224.5 MHz | +6 to +12 dB step up to 6.195 dB (ff_cold); THD improves to -46.2, -44.9, -41.7 and -44.0 dBc; noise and power unchanged |
| 3, schematic | attempts 1 and 2, and followers at 0.7 mA (350/0.4 um, sources 588/0.5 um) | 240 to 255 MHz | 272.8 MHz | 273.7 MHz | 251.9 MHz | 284.2 MHz | THD -39.8, -38.8, -38.8 and -38.6 dBc (0.56 dB inside the row); 14.44 mW; peaking 1.6 to 2.0 dB; see below |

The zero is what lifts the response, and it is also what costs THD. The current through the capacitor follows
the source voltage of the split pair, which carries the pair's own nonlinearity, so at 15.625 MHz it adds
several dB of third harmonic (attempt 1). With the 0.5 um switches taking part of that back, attempt 3 meets
the stretch row at all four locked corners on the schematic. The pole split at ss_hot is then 675 MHz to the
fold nodes, 283 MHz to the load nodes and 330 MHz to the outputs, with 2.0 dB of peaking.

On the locked corners attempt 3 holds every binding row (schematic): 0 dB gain -0.58 to +0.46 dB, steps up to
6.195 dB, THD -38.6 dBc at worst, 12.5 to 16.0 nV/rtHz, 14.44 mW at tt, a load DC sweep gap of at most
0.135 mV over 20 samples at each corner, and 20 of 20 mismatch samples at ss_hot (THD -39.0 to -38.6 dBc).
It fails two rows of the crossed configuration on the schematic, though. THD is -36.3 dBc at ff, 0 C, 3.6 V,
wcs (row -38 dBc), and the +6 to +12 dB step is 6.347 dB at ff, 85 C, 3.6 V, wcs (row 6.3 dB). It also
needs the attenuator redrawn before the extracted core can confirm a 0.8% margin at ss_hot, so we left it out
of the cells.

Best figure: 251.9 MHz worst case (attempt 3, ss_hot, schematic), against 172 MHz today, at the cost of the
crossed THD and step rows. Without the zero, 190 MHz (attempt 2) is the best.

## Open points

- The n-well estimates in the top cell were kept as they are. Shorter switches would shrink the attenuator's
  wells on the V/I drains (172 fF today), and the 300/1.5 um V/I would grow its tail-node wells.
- Both rows are limited at the V/I drains. Lowering the relative current swing there (more tail current with
  a narrower V/I at the same Gm) would help the quadrature term and the V/I's compression together, but the
  1.26 mW left under the power row allows only about 0.15 mA more per side.
- A zero that does not sit on a node carrying the V/I's nonlinearity would keep most of the bandwidth
  without the THD cost. We have not found one.
