# Macro floorplan

The V/I sits at the attenuator's right end, both in their drawn orientation, and the line drivers at the
array's left end, where the gate lines come out. The summing stage, the load and the followers are stacked
above the array's centre, and the bias cell lies below the array and the V/I, with the fold sinks under the
array's centre and the V/I tails under the V/I. doc/floorplan.png shows it, drawn by layout/floorplan.py
from the drawn cells in build/gds and from estimated boxes for the bias cell, the followers and the
drivers. Every position in it is written by hand.

## Why the V/I goes on the right

The V/I's Metal2 drain tracks run across its whole length with dn above dp. From its right end the array
offers dn in its upper row and dp in its lower one, so with the V/I on the right each drain takes one jog
to its own row and the two routes are mirror images about the array's mid-height (20.2 and 20.3 um). From
the left end the array offers dp above dn, and the routes would have to cross. Mirroring the V/I top to
bottom would also do, but it would turn inp and inn and the tail tracks over with it, and we would rather
keep every cell as drawn so that all gates run the same way. With the V/I on the right the drivers take
the left end, and the 16 gate lines run straight from them into the array, 8 um each.

## Pairs

| Pair | Route | Order | Length, um (estimated) |
|---|---|---|---|
| dp / dn | V/I to the array's right end | dn on top, dp below | 20.2 / 20.3 |
| fp / fn | array's upper row up to the summing stage, at the centre | fp left, fn right | 25.4 / 18.6 |
| fp / fn | array's lower row down to the fold sinks | fp left, fn right | 16.2 / 20.5 |
| lp / ln | summing stage's ends up both sides of the load | lp left, ln right | 36.1 / 43.8 |
| lp / ln | load on up to the followers | lp left, ln right | 19.1 / 19.1 |
| outp / outn | followers to the top edge | outp left, outn right | 13.0 / 13.0 |
| inp / inn | right edge into the V/I | inp on top, inn below | 8.6 / 8.6 |
| repn / repp | bottom edge up beside the sinks to the array's lower row | repn (fp) left, repp (fn) right | 66.2 / 70.5 |

Each pair runs in mirror image about the array's centre line or its mid-height. The lengths differ where
the cells' own track orders differ: the array has fn above fp in each row, and the summing stage has lp, fp,
fn and ln from the top. The fold nodes are low-impedance (about 260 ohm), so their 4 to 7 um of difference
is of no account. The 7.7 um more on ln is about 0.6 fF of Metal2 against 18.5 fF on each load node,
and when the top cell is drawn the lp route can take the same length with a jog.

## Pins

| Edge | Pins |
|---|---|
| left | g0, g1, g2 (to the drivers) |
| right | inp, inn |
| top | outp, outn, vdd |
| bottom | repn, repp, ibias, en, vss |

## Estimates

The bias cell is taken as 238 x 42 um (about 10000 um2), from its devices' areas with room for wells,
rings and the MIM capacitors, the followers as 90 x 40 um and the drivers as 58 x 40 um. The macro comes to
348 x 205 um. The corners above the drivers and above the V/I are free, and the start-up locator's logic and
differentiator can go there when they are drawn.
