# Bias cell drawn

litvane_bias is drawn by layout/core.py (draw_bias) at 144.1 x 344.7 um (49677 um2 by LVS). Unlike the core
cells it is drawn in strips. Each strip holds devices of one kind side by side, with their gate buses below
and their stripes running up. Below every strip lies a channel of Metal2 tracks for the gates and the
resistors' lower heads, and above it a channel for the stripes, the ties and the upper heads. Each terminal
reaches its own track on a Metal1 stub with one Via1. A net that more than one channel needs gets a Metal3
column at the cell's right edge, and every pin is labelled on its column (Metal3) or on its one track
(Metal2).

| Strip, bottom to top | Contents |
|---|---|
| resistors | sink and tail degeneration, reference and tail-diode resistors |
| NMOS | reference diode, V/I source holds, fold clamps, the sinks in four blocks with ties between |
| PMOS, vdd well | tail diode, tails, common-gate source, cascode-bias sources, follower diode |
| PMOS, own wells | cascode replica (bcasp), common-gate cascode (dcgsrc), switch replica (ncgr) |
| PMOS, vdd well | enable inverters' PMOS, pull-ups, load-node holds |
| NMOS | mirror legs and their cascodes, common-gate replica, cascode-bias NMOS |
| NMOS | enable inverters' NMOS, offs and holds |
| resistors | leg resistors, cascode-bias resistors, input common-mode divider and input bias |
| cap_cmim | the four decouplers, Metal5 to TopMetal1, plates brought down to Metal3 |

## Matching

The sinks and the tails are drawn from two-finger units (source, drain, source), so every drain is an
inner stripe and both devices of a pair have the same drains. The units run ABBA over the whole pair, with
the diffusion broken source to source. The sinks are 20 units in four blocks of five, with substrate ties
between the blocks so that no n+ lies more than 20 um from a tie (LU.b), and the tails are 8 units in one
row. Each pair's two resistors are drawn alike side by side, and each mirror reference sits in the strip
of the devices it feeds.

Two-finger units need an even number of units per device for a common centroid, so the schematic's sinks
go from 18 to 20 fingers (37.35 um each) and its tails from 10 to 8 (25 um each). Width and length are
unchanged.

In a channel the matched pairs take the tracks nearest the strip and nest, drains inside their sources
(nsinkp, fp, fn, nsinkn), so each track of a pair has like neighbours. Both tracks of a pair span the same
length, and a pair's columns stand side by side. Extracted wiring (Magic, capacitance only):

| Pair | Wiring, p / n |
|---|---|
| fp / fn | 76.6 / 78.7 fF |
| sp / sn | 98.8 / 99.6 fF |
| ntailp / ntailn | 110.4 / 127.2 fF |
| nsinkp / nsinkn | 173.0 / 206.7 fF |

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

On the whole amplifier with the bias extracted (`signoff sim signoff/litvane.toml`, ss_hot unless said),
against the same runs with the bias from its schematic:

| Figure | Bias schematic | Bias extracted |
|---|---|---|
| 0 dB gain | -0.293 dB | -0.318 dB |
| Steps -6/0, 0/+6, +6/+12 | 6.025, 6.039, 6.097 dB | 6.025, 6.039, 6.096 dB |
| THD, 2 Vpp, 15.625 MHz | -41.25 dBc (HD2 -91.9, HD3 -41.7) | -40.68 dBc (HD2 -89.8, HD3 -41.1) |
| Bandwidth at +12 dB | 177.2 MHz | 179.2 MHz |
| Input noise at 10 MHz | 16.05 nV/rtHz | 14.70 nV/rtHz |
| Enable to settled | 167.4 ns | 190.3 ns |
| Supply power, tt | 13.92 mW | 13.97 mW |

THD moved by 0.6 dB, more than its run-to-run noise, through HD3. Its cause is not yet separated. The fold
and tail nodes now carry about 77 and 99 fF of drawn wiring where the schematic estimated 30 and 20 fF, and
the resistors are now segmented. The noise figure fell by 1.35 nV/rtHz, which is also not yet explained.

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
