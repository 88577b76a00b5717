# Fingers merged in the simulated extraction

Magic writes every gate stripe of the drawn core as a transistor of its own. The attenuator reached ngspice
as 272 PSP devices, the V/I as 40, the summing stage as 18 and the load as 12, against 48, 4, 4 and 4
distinct transistors, and the whole amplifier as 559 MOS devices. ngspice evaluates each of them at every
Newton step, and the PSP evaluations are most of every bench's time (design note "Cost of the THD
transients and the planted faults"), so the drawn core's fingers cost more than half of CI.

`make layout` now has Magic extract each drawn cell through that cell's own configuration, and
tools/merge_fingers.py writes a copy in which fingers with the same gate, bulk, model, finger size and the
same two diffusion nets become one transistor of ng fingers, as the schematic writes it, with their total
width and their junction areas and perimeters summed. A transistor with all four terminals on one net is
dropped, as LVS drops it. The wiring capacitors are copied as they are. The whole amplifier's
configurations (litvane, litvane_crossed, and the datasheet's) simulate that netlist through signoff's
`extracted` key, and signoff matches it against the schematic before every run. The cells' own
configurations keep simulating Magic's netlist, and their LVS reads the GDS.

## ng or m

The kit's PSP card does not give the same transistor for ng fingers as for the same fingers written side
by side (or as m copies of one finger, which gives exactly Magic's figures). On the attenuator, ng reads
0.8% less bandwidth (the ac bench at tt gives 185.6 MHz against 187.0 MHz on Magic's netlist) and the
function bench 28.67 dB against 29.10 dB. On the followers the bandwidth at ss_hot is 13 MHz lower (design
note "Followers drawn"), and on the bias cell's fold sinks the gate-resistance noise is three times higher,
which takes the input noise at ss_hot from 14.70 to 16.08 nV/rtHz (design note "Bias cell drawn"). The
first cut wrote m copies. The ng form is now written, because it is the kit's model of a multi-finger
device and the form of the schematic on which the specification states its noise and mismatch rows, and
because it gives the lower bandwidth and the higher noise, so the extracted rows are at least as strict as
the schematic's.

## Figures

The first cut (m copies) was run at tt against Magic's own netlist (signoff sim, extracted core, five
benches side by side on the 8-core machine):

| Figure | Magic's netlist (CI run) | Merged, m copies |
|---|---|---|
| gain at 0 dB, steps | -0.0384, 6.0245, 6.0360, 6.0825 dB | -0.0384, 6.0245, 6.0360, 6.0826 dB |
| bandwidth | 187.006 MHz | 187.006 MHz |
| THD | -44.760 dBc | -44.760 dBc |
| noise at 10 MHz | 13.8285 nV/rtHz | 13.8285 nV/rtHz |
| echo suppression | 29.098 dB | 29.089 dB |
| start-up | 142.46 ns | 143.09 ns |
| model PAM-5 agreement | 0.471 dB | 0.457 dB |
| code change: drain, settling | 0.7872 V, 53.60 ns | 0.7871 V, 53.60 ns |

The function and start-up figures move within their transients' own tolerance. The CPU of each bench at tt
roughly halves (thd 35 s to 17 s, function 487 s to 291 s, code_change 328 s to 169 s, load_dc 18 s to 9
s, model_pam5 566 s to 329 s), and the ng form costs the same. The README's results are from the ng form.

## Mismatch

The kit draws a width and a length offset for each instance, and a threshold and mobility offset scaled by
the instance's whole area. With Magic's fingers each finger had its own width and length draw, so those
averaged out over the fingers. Merged, one draw serves all fingers of a transistor, as it does on the
schematic that the specification's mismatch rows name. The samples therefore differ from the earlier ones.
Three samples at ss_hot gave THD -40.60, -41.46 and -41.70 dBc (against -40.95, -41.41 and -41.52) and
steps within 0.11 dB of 6 dB, all meeting their rows.

## Solver once every cell is drawn

With the bias cell and the line drivers drawn, their extraction adds about 1500 wiring capacitors and the
nodes between resistor segments, and the matrix fills in. The thd bench at tt took 27.0 s against 15.8 s
with only the core drawn, with the same time points and Newton iterations. ngspice's default solver now
spent 6.0 s factoring (1.2 s before), and the device evaluations 16.9 s. With `.option klu` the same run
took 15.9 s (factor 1.4 s, evaluations 11.7 s) and gave the same figures. Every tt figure of the locked
configuration's transient and DC benches was the same to the printed digit with KLU, except the echo
suppression, 28.617 against 28.596 dB, within its transient's tolerance (signoff sim, all cells extracted).
The CI run before the change took 161 core-minutes of CPU. KLU does not run .noise in this ngspice, so each
deck without a noise analysis sets it, and the model's small-signal deck and the noise benches keep the
default solver.
