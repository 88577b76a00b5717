# Core trunks, the load's supply pin and junction lumps

Each fold sink draws the whole fold node's current, not only the array's: 1.520 mA at ss_hot, 1.535 mA at
ff, 85 C and 1.511 mA at ff_cold (op bench of sweeps/crossings.toml, `isink_ma`, schematic). That is the
array's 0.99 to 1.05 mA, the common-gate stage's 0.31 to 0.38 mA and the replica port's 150 uA DC. The
trunk table (doc/results/trunk_widths.md) had counted the array's share as the whole node. Against the
kit's current-density rule (SG13G2 Process Specification, section "Maximum Current Densities") a trunk that
can carry a whole fold node or a V/I tail (1.05 mA) must be at least 0.77 um wide on Metal2 to Metal4 and
have at least four vias a level.

## What changed in the drawing

Every fold track in the core was already wide enough: 1.35 um of Metal2 over each attenuator row, the
0.80 um Metal3 links between the rows with six Via2 at each end, and 2.15 um in the summing stage. The
V/I's source and drain tracks are 5.15 and 2.40 um. Two things were short of the rule.

- The attenuator's dp and dn joins between the rows were 0.60 um of Metal3 with three Via2 at each end,
  and the dn jumper had three Via3 at each end. They carry half of a V/I side (0.52 mA at ff, 85 C), so
  they were within the rule for that current, but not the 0.77 um and four vias that a tail trunk is
  given. The join width in draw_atten's size table is now 0.80 um (the `"join"` entry, the only line of
  the attenuator changed). The joins, the jumper's pad and both of its ends now have six vias a level.
  The finger order, the dummies and the gate lines are as they were.
- The load's only vdd label was on its 0.36 um Metal1 n-tap ring. Fed there, each side of the ring
  would carry half of the load's 0.77 mA at ss_hot, 6% over the ring's 0.36 mA. The pin is now on both
  Metal2 vdd tracks (diode row and cross row), and a 0.80 um Metal3 strap in the middle of the cell joins
  the two tracks with eight and four Via2. Whichever track the top cell feeds, the ring only runs
  beside the strap, and it would take at most half of the diode row's 0.48 mA a side even without it.

litvane_vi, litvane_sum and their schematics are unchanged, and so is every device in the four cells.

Extracted wiring (`signoff extract`, Magic, capacitance only), before and after:

| Net | Before | After |
|---|---|---|
| load lp / ln | 18.58 / 18.49 fF | 18.85 / 18.89 fF |
| load vdd | 18.37 fF | 18.90 fF |
| attenuator dp / dn | 160.38 / 160.32 fF | 160.86 / 160.79 fF |
| attenuator dp to dn | 1.67 fF | 1.93 fF |
| attenuator fp / fn | 126.83 / 126.27 fF | 126.90 / 126.34 fF |

The strap crosses the diode row's ln track (1.83 um high) and the cross row's lp track (0.97 um high), so
ln gains a little more than lp. The two stay within 0.04 fF of each other.

## Cell rows and the whole amplifier

`signoff run signoff/litvane_load.toml` and `signoff run signoff/litvane_atten.toml` both end in SIGNOFF
PASS (DRC, LVS, extraction, the cell's own row, and the attenuator's planted fault). The load's sweep gap is
0.031, 0.026 and 0.040 mV at tt, ss_hot and ff_cold (limit 1 mV), the same as before. The attenuator's
three steps span 6.023 to 6.098 dB over tt, ss_hot and ff_cold (limit 5.7 to 6.3 dB). The summing
stage's and the V/I's own configurations, whose cells did not change, also pass: fold-node input
resistance 259.0, 278.8 and 253.0 ohm, V/I THD -46.26, -41.92 and -48.14 dBc at the same three corners.
The V/I's THD at ss_hot was -41.92 dBc on the drawing before this change too (vi_cell bench, extracted
V/I), 0.08 dB below the -41.84 dBc of the Drawn core table, which was run before the later changes to
the bias cell and the attenuator.

On the whole amplifier (`signoff sim signoff/litvane.toml BENCH --corner CORNER`, the four core cells from
their extraction, the other cells from their schematics), before and after the change:

| Figure | Corner | Before | After |
|---|---|---|---|
| Steps -6 to 0, 0 to +6, +6 to +12 dB | tt | 6.024, 6.036, 6.083 dB | 6.024, 6.036, 6.083 dB |
| Steps -6 to 0, 0 to +6, +6 to +12 dB | ss_hot | 6.025, 6.037, 6.088 dB | 6.025, 6.037, 6.088 dB |
| Bandwidth at +12 dB | ss_hot | 168.12 MHz | 168.00 MHz |
| THD, 2 Vpp, 15.625 MHz, 0 dB code | tt | -44.76 dBc | -44.76 dBc |
| THD, 2 Vpp, 15.625 MHz, 0 dB code | ss_hot | -41.41 dBc | -41.41 dBc |

The half femtofarad added on each of dp, dn, lp and ln costs 0.12 MHz of bandwidth. HD2 at ss_hot moves
from -91.0 to -91.3 dBc, far below the HD3 that sets the THD. Note that the bandwidth before the change is
already 168.12 MHz, not the 168.5 MHz of the Results table, which was run before the attenuator's ends and
gate lines were redrawn.

## Junctions per node

Magic's extraction lumps junction area on dummies. A dummy has its source and drain on one net, so Magic
records the two diffusion regions beside its gate as one terminal with the area of only one of them.
ext2spice then gives the second terminal the whole diffusion area and perimeter of the node, less its
contacts, as the node's record in the .ext file holds it (fp: 20.69 um2 and 162.94 um). Only the first
such dummy on a node gets the lump; the others on that node get nothing for their second region. The
table gives, for every signal pair node, the diffusion of each cell on that node by what it faces (its
bulk), drawn and as extracted. Areas are in um2 and perimeters in um, with the gate edge counted in the
perimeter as Magic counts it. The drawn figures are read from the finger rows that layout/core.py draws,
and the extracted ones are summed from the as, ad, ps and pd of the extracted netlists of this drawing.

| Node pair | Cell | Diffusion, facing | Drawn, each node | Extracted, p / n node |
|---|---|---|---|---|
| sp / sn | litvane_vi | p+ in its own well | 139.00, 793.4 | 279.64, 1799.0 / 279.64, 1799.0 |
| sp / sn | litvane_vi | p+ in the other node's well (MS) | 10.68, 64.2 | 10.68, 64.2 / 10.68, 64.2 |
| dp / dn | litvane_vi | p+ in the sp or sn well | 48.40, 268.4 | 48.40, 268.4 / 48.40, 268.4 |
| dp / dn | litvane_atten | p+ in its own well | 163.57, 921.7 | 354.84, 2181.0 / 354.84, 2181.0 |
| fp / fn | litvane_atten | p+ in the well of its own side | 106.70, 598.1 | 106.70, 598.1 / 106.70, 598.1 |
| fp / fn | litvane_atten | p+ in the well of the other side | 35.57, 199.4 | 35.57, 199.4 / 35.57, 199.4 |
| fp / fn | litvane_sum | n+ in the substrate | 28.00, 165.6 | 46.79, 318.2 / 45.29, 307.9 |
| lp / ln | litvane_sum | n+ in the substrate | 15.20, 83.0 | 15.20, 83.0 / 15.20, 83.0 |
| lp / ln | litvane_load | p+ in the vdd well | 7.07, 44.3 | 7.07, 44.3 / 7.07, 44.3 |

Three lumps land on signal nodes, each once on both sides of its pair.

- V/I: one dummy on each of sp and sn carries 186.26 um2 and 1274 um. Its bulk is the same well, so the
  junction has no voltage across it and loads nothing.
- Attenuator: one dummy on each of dp and dn carries 201.92 um2 and 1321 um, again with its bulk on the
  same net.
- Summing stage: the end dummy on fp carries 20.69 um2 in place of its 1.9 um2 inner region, and the one on
  fn 20.69 um2 in place of its 3.4 um2 end region, so fp has 18.79 um2 and 152.6 um more n+ junction than
  drawn and fn 17.29 um2 and 142.3 um more. These load the fold nodes in every simulation of the
  extracted core.

The load's lump (33.83 um2) is on a vdd dummy and loads nothing. No lump lands on one side of a pair
only. The only difference between the two sides is in the summing stage, 1.50 um2 and 10.3 um more on fp,
about 1 fF against the fold nodes' 1 pF or so.

To see what the summing stage's lumps do, its extracted netlist was given to copies of
signoff/litvane.toml as their `extracted` netlist, once with both dummies set to their drawn regions and
once with the drawn region on fn only, so that fp alone keeps its lump as a flat macro might give it. All
three were run at ss_hot on the drawing from before the change above (extracted core, other cells from
their schematics):

| Summing stage dummies | Bandwidth at +12 dB | Fold-node pole | THD | HD2 |
|---|---|---|---|---|
| as Magic gives them (both lumped) | 168.12 MHz | 188.25 MHz | -41.41 dBc | -91.0 dBc |
| fp lumped, fn as drawn | 168.27 MHz | 188.62 MHz | -41.41 dBc | -82.3 dBc |
| both as drawn | 168.44 MHz | 189.04 MHz | -41.42 dBc | -91.9 dBc |

The lumps cost 0.32 MHz of bandwidth, and they are left as Magic gives them, since they make the extracted
core a little slower than drawn, never faster. A lump on one side only raises HD2 by about 9 dB, which is
still 40 dB below the HD3 that sets the THD, so it moves no row. The lumps on sp, sn, dp and dn would
move nothing wherever they fell, because each sits on a dummy whose bulk is the node itself.

## Problems met on the way

None of the changes failed DRC or LVS. Via2 stacked on the Via1 column of the load's middle vdd stripe
passes the kit's deck.

The V/I's own bench builds the top cell's connections itself, so it repeats the top cell's well
junctions, and it still gave the attenuator's wells their earlier length (79.42 um a piece) after the
attenuator's ends were redrawn to 81.78 um. It now has the top cell's 81.78 um. The V/I's THD moves by
0.001 dB at most (-46.258 to -46.259, -41.918 and -48.139 to -48.140 dBc at tt, ss_hot and ff_cold,
`signoff run signoff/litvane_vi.toml`, extracted V/I).
