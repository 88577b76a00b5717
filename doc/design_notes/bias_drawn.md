# Bias cell drawn

litvane_bias is drawn by layout/core.py (draw_bias) at 191.9 x 170.1 um (32631 um2 by LVS), in three strips
of devices with a channel of Metal2 tracks below, between and above them. Each strip holds devices of one
kind side by side. The NMOS face up (gate buses below, stripes running up) and the PMOS face down, so the
sources of both reach the channels on either side of the resistor strip between them. Each terminal reaches
its own track on a Metal1 stub with one Via1. A net that both strips beside a channel reach gets one track
there. A net that more than one channel needs gets a Metal3 column at the cell's right edge, and every pin
is labelled on its column (Metal3) or on its one track (Metal2).

| Strip, bottom to top | Contents |
|---|---|
| NMOS | reference diode, V/I source holds, fold clamps, the sinks in four blocks with ties between, mirror legs and their cascodes, common-gate replica, cascode-bias NMOS, enable inverters' NMOS, offs and holds |
| resistors | every rppd, with the four cap_cmim decouplers (Metal5 to TopMetal1) over them, plates brought down to Metal3 |
| PMOS, flipped | vdd well (tail diode, tails, common-gate source, cascode-bias sources, follower diode), own wells (cascode replica, common-gate cascode, switch replica), vdd well (enable inverters' PMOS, pull-ups, load-node holds) |

In a shared channel the nets that only the strip below reaches come first, then the shared nets, then the
nets that only the strip above reaches. An up stub of one shared net may not cross a down stub of another,
so a shared net goes above any net whose up stubs would meet its down stubs, and a net that cannot be
ordered keeps two tracks joined on its column. The common-gate cascode is drawn as two fingers of 20 um, so
the PMOS strip is no taller than the tails.

The first drawing (144.1 x 344.7 um, 49677 um2) stacked nine strips, each with its own channels above and
below. The compact one has about two thirds of its area and an aspect ratio of 1.13. The widest strip is the
resistors' at 155 um, and the 22 columns take 37 um of the width.

## Matching

The sinks and the tails are drawn from two-finger units (source, drain, source), so every drain is an
inner stripe and both devices of a pair have the same drains. The units run ABBA over the whole pair, with
the diffusion broken source to source. The sinks are 20 units in four blocks of five, with substrate ties
between the blocks so that no n+ lies more than 20 um from a tie (LU.b), and the tails are 8 units in one
row. Each pair's two resistors are drawn alike, and each mirror reference sits in the strip of the devices
it feeds.

Two-finger units need an even number of units per device for a common centroid, so the schematic's sinks
go from 18 to 20 fingers (37.35 um each) and its tails from 10 to 8 (25 um each). Width and length are
unchanged.

In a channel the matched pairs take the tracks nearest the strip and nest, drains inside their sources
(nsinkp, fp, fn, nsinkn), so each track of a pair has like neighbours. Both tracks of a pair span the same
length, and a pair's columns stand side by side. Extracted wiring (Magic, capacitance only):

| Pair | Wiring, p / n |
|---|---|
| fp / fn | 78.1 / 80.6 fF |
| sp / sn | 100.4 / 102.7 fF |
| ntailp / ntailn | 96.5 / 128.3 fF |
| nsinkp / nsinkn | 184.4 / 216.1 fF |

The cell's own row gives -89.4 dBc of second harmonic at ss_hot (-96.2 at tt, -94.2 at ff_cold), against
-89.8 dBc for the first drawing (`signoff run signoff/litvane_bias.toml`, bias extracted).

## Resistors

Every rppd has its EXTBlock from the script, since Magic writes none. A resistor up to 22 um long is one
straight body. A longer one is split into straight segments of equal length, joined head to head on
Metal1, whose lengths add up to the schematic's l: rcgrep 2 x 15 um, rcaspref and rcasnsrc 2 x 22 um,
rcmtop 10 x 21.1 um, rcmbot 6 x 17.5 um, rinp and rinn 2 x 19 um. LVS merges the segments in series.
Each segment has its own end resistance in the extraction, which the single body of the schematic has once.

## Trunks

The fold sinks carry 1.52 mA a side at ss_hot and the tails 1.05 mA. Their drain and source tracks and
columns are 1.0 um of Metal2 and Metal3, which holds 2.0 mA at the kit's 2 mA/um, and each column joins
its tracks through at least four Via2. Their stripes carry 0.15 mA at most on 0.26 um of Metal1. vss is
2.4 um and vdd 1.8 um. The sink and tail resistor heads (20 um of Metal1, 0.30 um high) are tapped by a
stub every 3 um, so no piece of a head carries more than 0.2 mA.

## What moved

Drawing the bias moved two figures at ss_hot against the same runs with the bias from its schematic: THD
from -41.17 to -40.68 dBc (HD3 -41.63 to -41.08 dBc) and input noise from 16.08 to 14.70 nV/rtHz. We took
them apart one step at a time on the thd and noise benches (`signoff sim signoff/litvane.toml`, ss_hot,
first drawing), editing a copy of the schematic until it matched the extraction.

| Step | THD, dBc | HD3, dBc | Noise, nV/rtHz |
|---|---|---|---|
| bias schematic | -41.17 | -41.63 | 16.08 |
| sinks, tails and other multi-finger devices as m copies of one finger, as the merged extraction writes them | -40.98 | -41.42 | 14.70 |
| and the long rppd split into the drawn segments | -40.94 | -41.37 | |
| and the extracted wiring on the schematic's nets (427 capacitors) | -40.89 | -41.30 | |
| bias extracted | -40.68 | -41.08 | 14.70 |

The noise step is the kit's model, not the drawing. With w=747u ng=20 the PSP model gives each sink 7.79
nV/rtHz at the input, with w=37.35u m=20 it gives 6.32. Channel noise is the same in both (21.06 nV at the
output), and the difference is in the gate-resistance term (16.7 against 5.9 nV) and the bulk and well
resistance terms (6.1 against 1.4 nV). The schematic's figure is therefore the pessimistic one, and we
keep the extracted figure only because it is the netlist that is signed off.

Segmenting the resistors adds a pair of heads to each long rppd. That raises v_cg by 3.3 mV and the fold
nodes by 2.5 mV at ss_hot, which is worth 0.04 dB of THD. The fold and tail wiring alone is worth nothing:
77 and 99 fF added to the schematic's fold and tail nodes moved THD by 0.02 dB, and removing the couplings
sp to sn, fp to fn and each tail node to its fold node from the extraction moved it by 0.02 dB. Neither did
the sink and tail junction areas move it. The last 0.21 dB lies in the wiring of nets the schematic does
not name (165 fF on segment joints and similar) and in small terms spread over the cell, and is not taken
apart further. Every run is a .tran or .noise at one corner without mismatch, so these steps are
repeatable to the last digit.

The compact drawing moved no figure by more than its noise. On the whole amplifier at ss_hot, bias
extracted, first drawing against compact drawing:

| Figure | First drawing | Compact drawing |
|---|---|---|
| 0 dB gain | -0.318 dB | -0.318 dB |
| Steps -6/0, 0/+6, +6/+12 | 6.025, 6.039, 6.096 dB | 6.025, 6.039, 6.096 dB |
| THD, 2 Vpp, 15.625 MHz | -40.68 dBc (HD2 -89.8) | -40.67 dBc (HD2 -90.8) |
| Bandwidth at +12 dB | 179.2 MHz | 179.3 MHz |
| Input noise at 10 MHz | 14.70 nV/rtHz | 14.70 nV/rtHz |
| Enable to settled | 190.3 ns | 194.6 ns |

Start-up is 4.3 ns slower. The tail nodes settle last in both, and ntailn carries 128 fF of wiring against
96 fF on ntailp, where the first drawing had 127 against 110 fF.

## Failures on the way

- LVS refused the schematic's wire estimates, which are ideal elements. The ones on signal nodes (sp, sn,
  dp, dn, outp, outn, fp, fn) stand for routes in the top cell, so they now sit in the top cell beside its
  well estimates, on the top cell's nets.
- The first drawing put the switch replica's source on ncgr instead of vss (LVS), left 0.36 um of pSD past
  the thick-oxide PFET gates' far ends where 0.40 um is needed (pSD.i1), and had sink n+ more than 20 um
  from a tie (LU.b). The replica is fixed, pSD is widened to 0.45 um past active, and ties stand between the
  sink blocks.
- The first common-centroid sinks used one-finger units, so one sink had four drain stripes against three,
  and its greedy stripe order set fp beside nsinkn across every other break. fp carried 171.9 fF of wiring
  against 132.2 fF on fn, and HD2 at ss_hot rose from -91.9 to -67.4 dBc (THD -40.69 dBc). Two-finger units,
  nested pair tracks and the clamps and V/I source holds moved into the sink strip brought fp and fn to
  within 2.1 fF and HD2 back to -89.8 dBc.
- The startup bench read the tail currents by device name, which the extraction renumbers. It now reads
  them as the drop across each tail's degeneration resistor, whose nodes keep their names.
- The first compact drawing put an up stub and a down stub of one shared net within 0.3 um of each other,
  each with its own via row, which broke the Metal1 and Via1 spacing (M1.b, V1.b). Such a pair now shares
  one via row, with Metal1 filled between the two stubs over the track.
