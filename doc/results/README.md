# Recorded runs

These records come from make targets too long for CI. Each was made on the drawing named below, and a record
made on an earlier drawing stays as it was, failures included, until its target is run again.

| Record | Target | Netlist | Made on |
|---|---|---|---|
| mc_lowv.csv, mc_lowv.log | `make mc-lowv N=200` (ss_hot, 200 samples) | extracted core | the first drawing (attenuator rows not crossed, 100 uA replica port), after the C1 and C2 repairs |
| crossings.md | `make crossings` (32 crossings) | schematic | the schematic after the C1 and C2 repairs, with the first code-change drivers and the 100 uA replica port |
| crossings_first_cut.md | `make crossings` | schematic | the first cut, before the C1 and C2 repairs |
| margins_*.txt | `make margins` | schematic | the schematic after the C1 and C2 repairs, with the first code-change drivers |
| pam5_CORNER/ | `python3 -m litvane.pam5 sweep` on each corner's model from the datasheet run, as `make pam5 MODEL_CORNER=CORNER` runs it | model fitted on the extracted core | the present drawing, with one replica timing for every corner |
| trunk_widths.md | written from the drawn GDS and the op bench's sink currents | drawn core | the present drawing |

The present drawing differs from the first in the core's matching (attenuator halves crossed between the rows,
with two dummies at every piece end and every gate line out to one edge, dummies on the row's diffusion in
the load and summing stage, balanced V/I wells and drains), the code-change drivers (units turned on a slot
apart), the power-down holds, the replica port's 150 uA a pin, and one replica timing for every corner. The
mc_lowv, crossings and margins records were not rerun on it.
