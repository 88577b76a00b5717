# Recorded runs

These records come from make targets too long for CI. Each was made on the drawing named below, and a record
made on an earlier drawing stays as it was, failures included, until its target is run again.

| Record | Target | Netlist | Made on |
|---|---|---|---|
| mc_lowv.csv, mc_lowv.log | `make mc-lowv N=200` (ss_hot, 200 samples) | extracted core | the first drawing (attenuator rows not crossed, 100 uA replica port), after the C1 and C2 repairs |
| crossings.md | `make crossings` (32 crossings) | schematic | the schematic after the C1 and C2 repairs, with the first code-change drivers and the 100 uA replica port |
| crossings_first_cut.md | `make crossings` | schematic | the first cut, before the C1 and C2 repairs |
| margins_*.txt | `make margins` | schematic | the schematic after the C1 and C2 repairs, with the first code-change drivers |
| pam5_CORNER/ | `make pam5 MODEL_CORNER=CORNER` | model fitted on the extracted core | the first drawing, with the 100 uA replica port and the DAC phase trained at each corner |
| trunk_widths.md | written from the drawn GDS and the op bench's sink currents | drawn core | the present drawing |

The present drawing differs from the first in the core's matching (attenuator halves crossed between the rows,
dummies on the row's diffusion in the load and summing stage, balanced V/I wells and drains), the
code-change drivers (units turned on a slot apart), the replica port's 150 uA a pin, and one replica timing
for every corner. None of these changes a bias point by design, so the margins and crossings are expected
to move little, but they were not rerun to show it.
