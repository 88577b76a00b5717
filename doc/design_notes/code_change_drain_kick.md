# Code change kicks the V/I drains

A gain-code change now turns the attenuator's units on one after another, about a nanosecond apart, so
that each V/I drain only ever has to give the gate charge of one unit at a time. The units that turn off
wait until the last one has turned on, then leave through a current-starved edge that a booster finishes
quickly. At every locked corner the V/I drains stay above 0.68 V, no n-well comes near forward bias, and
the output is within 1% of full scale of a run held at the new code 44 to 64 ns after the code pins move
(code_change bench, schematic and extracted core).

## Cause

Each unit pair (one unit a side) has its own pass and dump lines. A unit's switches are PMOS with their
sources and n-well on the V/I drain, so pulling a gate line from vdd to vss takes the gate's channel
charge out of that drain. With all lines of a bit switching together, a change from 111 to 000 turned
seven units on within a nanosecond. That charge is more than the 1 mA V/I current replaces in time, so
each drain fell by about 1.15 V, to -0.15 V (tt, extracted core), the n-wells on dp and dn were
forward-biased against the substrate, and the gate lines that were turning off, held only by their
starved pull-ups, were coupled down to -0.9 V. Slower turn-on edges did not help enough: longer
pull-downs (1.5 and 3 um) raised the lowest drain only to 0.19 and 0.29 V at tt, since the charge per
edge stays the same.

## Design

litvane_atten_drive gives every unit pair a slot and every bit a hold.

| Block | What it does | Timing at tt (over the four corners) |
|---|---|---|
| predriver | two inverters from the code pin | |
| slot | current-starved inverter into a 10 fF MOS load, then an inverter | 0.9 to 1.0 ns (0.7 to 1.3 ns) |
| slot order | g0's unit at slot 0, g1's at 1 and 2, g2's at 3 to 6 | last unit on 6.0 to 6.6 ns after the pin (4.7 to 9.0 ns) |
| hold | the same starved inverter into a 0.5 pF MOS load, outputs with 2/1 um pull-downs | releases 10.4 to 13.3 ns after the pin, at least 1.45 times the last unit's turn-on |
| line | early (4 um) and late (8 um) pull-downs, starved pull-up (0.5/3.5 um), sense inverter and booster | turn-on to 0.3 V in 0.47 to 0.53 ns (0.41 to 0.69 ns) |

A line is pulled down by its slot's output (early) and held down by its bit's hold (late). When its bit
turns the unit off, early falls at the unit's own slot, but late keeps the line at vss until the hold
ends, which is after the last slot of every bit. Only then the starved pull-up lifts the line through
the switches' conducting range, so every unit turns on well before its complement turns off and no
turning-off line floats while later units kick the drains. Once the line passes the sense inverter's
threshold (0.7 to 0.8 V, just above the NMOS threshold and well above the switches' 0.3 V), the booster
takes it to vdd in about 5 ns.

The booster is there because of the starved current itself. While a line rises, its pull-up current
flows through the switch gates into the V/I drains and fold nodes and so out of the common-gate stage.
Seven lines at 2 uA each shifted the load's current enough for a 1.3% gain error, which lasted as long as
the lines took to reach vdd, several hundred nanoseconds. The delays are all starved devices into MOS
loads, so the hold tracks the slots over the corners. The starve device and the booster sit on the vdd
side of the line's switch, so no node floats at the operating point.

The hold pull-downs and the starve were resized later, which moved the release about 10 ns earlier and
kept the hold nodes within 40 mV of vss (design note "Code change: release, hold nodes and pin skew").
The figures below are from the drivers as first built, with 0.5/2 um hold pull-downs and a 0.5/7 um
starve.

## Results

The figures come from `signoff sim signoff/litvane.toml code_change --corner CORNER`, once with
`--schematic` (every cell from its schematic) and once on the extracted core, where the attenuator is the
drawing with one line pair for each unit pair. The bench changes 111 to 000 and back, then 001 to 011 and
back, under a quarter-scale 15.625 MHz tone, with the code pins driven through 50 ohm with 1 ns edges.
The settling time runs from the code pin crossing vdd/2 until the differential output stays within
10 mV, 1% of the output's full-scale peak of 1 V, of a run held at the new code. Lines are held to 0.1 V
beyond the rails. At 0.1 V of forward bias a line's pull-down drains (n+ in the substrate) pass 0.08 pA
and its pull-up drain (p+ in its n-well on vdd) 0.11 pA at ss_hot in the kit's models, against 5 and
0.4 fA at tt.

| Corner | Netlist | Lowest V/I drain | Lowest line | Line above vdd | Shortest overlap | Slowest settling |
|---|---|---|---|---|---|---|
| tt | schematic | 0.767 V | -0.027 V | 0.027 V | 17.5 ns | 55.3 ns |
| ss_cold | schematic | 0.867 V | -0.022 V | 0.018 V | 19.3 ns | 60.0 ns |
| ss_hot | schematic | 0.805 V | -0.025 V | 0.016 V | 25.1 ns | 64.0 ns |
| ff_cold | schematic | 0.688 V | -0.029 V | 0.036 V | 13.6 ns | 44.8 ns |
| tt | extracted core | 0.777 V | -0.056 V | 0.037 V | 17.1 ns | 53.9 ns |
| ss_cold | extracted core | 0.875 V | -0.047 V | 0.032 V | 18.8 ns | 59.2 ns |
| ss_hot | extracted core | 0.811 V | -0.054 V | 0.032 V | 24.6 ns | 63.5 ns |
| ff_cold | extracted core | 0.706 V | -0.058 V | 0.044 V | 13.4 ns | 43.6 ns |

The lowest n-well is always the attenuator's on dn, so it equals the lowest V/I drain. The V/I's wells
(sp, sn) stay above 2.1 V and the followers' (on the outputs) above 1.3 V. The slowest settling is
always 000 to 111. On the extracted core the lowest line is the dump line that has just turned on, held
by its early pull-down alone, when the neighbouring line of the next slot falls. Every turned-off line
is within 20 mV of vdd 35 to 72 ns after the change.

| Change, tt, schematic | Lowest V/I drain | Lowest line | Largest difference from the held run | Settling |
|---|---|---|---|---|
| 111 to 000 | 0.767 V | -0.027 V | 381 mV | 44.2 ns |
| 000 to 111 | 0.771 V | -0.027 V | 458 mV | 55.3 ns |
| 001 to 011 | 0.855 V | -0.021 V | 94 mV | 45.5 ns |
| 011 to 001 | 0.850 V | -0.027 V | 140 mV | 42.8 ns |

The drivers that switched all lines of a bit together give, on the same bench at tt on the schematic:
lowest drain -0.150 V, lowest line -0.92 V and settling 137 ns (000 to 111). At ff_cold that run stops
with a time step too small at the first change, where the drains forward-bias the attenuator's wells.

The largest difference from the held run is larger than before for the big changes, since the output
now passes through the intermediate codes on its way. It is over within the settling times above.

The atten_edges bench (the attenuator and its drivers alone, schematic, one bit at a time) times every
line pair at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| turn-off to 0.3 V over turn-on to 0.3 V, each from its own input, least | 22.5 | 25.6 | 26.3 | 19.5 |
| make-before-break overlap, least | 18.6 ns | 20.7 ns | 27.0 ns | 14.4 ns |
| earliest hold release after the last unit's turn-on | 3.8 ns | 3.7 ns | 5.4 ns | 2.4 ns |

The static gate levels are the same as before, so the gain bench gives identical gains at tt (all eight
codes to the printed digits, against the drivers that switched a bit's lines together).

## What did not work

- Slots with each unit's turn-off starting at its own slot, with ideal drive signals: the drains stayed
  above 0.69 V, but a turning-off line, released as its complement turned on, followed the drain's dip
  down to -0.27 V, and the starved tail held the settling at 138 ns.
- Two pull-up switches in series (one for each of early and late) left the node between them floating
  whenever both were off. The operating point at code 001 then failed at tt even with source stepping.
- Late pull-downs of 4 um let a held line follow the drain's dip to -0.044 V at ff_cold on the
  schematic. At 8 um the dip is -0.029 V. On the extracted core the line of the unit that has just
  turned on is the lowest, and 8 um late pull-downs only moved it from -0.063 to -0.058 V.
- Slow falling edges on every slot output, meant to release the pull-downs gently, made the falling
  slots almost twice as slow as the rising ones, and the holds then ended before the last slot. The
  slots are now symmetric, and only the holds' outputs fall slowly.

## The datasheet's code-change glitch

The datasheet's ds_code bench gave 481 mV for 000 to 111 on the extracted core at tt, where the
code_change bench of the time gave 447 mV. The difference was the time spent at 000 before the change:
512 ns in ds_code against 1536 ns in code_change. With the old drivers the pass lines were still rising
under their 2 uA pull-ups after 512 ns (3.11 V of 3.3 V just before the change), so the next change
started from a different state. On the schematic at tt the same drivers give 342 mV after 512 ns and
311 mV after 1536 ns, a similar ratio. With the new drivers every turned-off line is within 20 mV of
vdd 35 to 72 ns after the change, and both spacings give the same glitch, 458 mV for 000 to 111 and
381 mV for 111 to 000 (schematic, tt), equal to code_change's. ds_code now drives the code pins through
50 ohm like code_change. Its recovery against 1% of the tone's amplitude at the new code, the
datasheet's definition, is 53 ns (111 to 000) and 55 ns (000 to 111) at tt on the schematic, so the
datasheet's table will change when it is next generated.

## Operating point at ff_cold

With these drivers the operating point of the whole amplifier did not converge at ff, 0 C, 3.6 V in the
function bench and in the model's DC sweeps: gmin and source stepping both failed, while the same decks
with the earlier per-pair drivers converged. A shunt of 1 Tohm from every node to ground (ngspice's rshunt
option) let it converge, and it stayed in every configuration's spice options for a few builds.

The shunt hid the cause. The failing point has en low, and with the V/I tails off nothing set the V/I
drains dp and dn but the junction leakage of the attenuator's n-wells and switches, so the solver was asked
for a level that the circuit itself hardly defined. The outputs were the same case with the followers off.
Four NMOS holds in the bias cell (0.5/2 um, gate on the inverted enable) now pull dp, dn, outp and outn to
vss while en is low and are off while it is high, where each adds about 1 fF.

Those four were not all. To find every node that power-down leaves to leakage, we solved the operating
point with en low at ff_cold three times on the extracted core, without a shunt and with 1 Tohm and
10 Gohm from every node, and compared every node. A node whose level only leakage sets moves when a few
picoamperes are added. Four still did:

| Node | No shunt | 1 Tohm | 10 Gohm | What sets it |
|---|---|---|---|---|
| sp, sn (V/I sources) | 1.329 V | 1.305 V | 0.356 V | the pair's subthreshold current into the held drains against the tails' leakage |
| lp, ln (load nodes) | 3.485 V | 3.387 V | 3.225 V | the load diodes carrying the summing stage's leakage |

Two more NMOS holds of the same size pull sp and sn to vss, and two PMOS holds of the same size, gate on the
buffered enable, pull lp and ln to vdd, where the load diodes and the followers are off. The bias cell
takes lp and ln as ports for them. With the eight holds no node moves by more than 0.2 mV at 10 Gohm
with en low, and with en high no node moves by more than 0.5 mV at 1 Tohm. The shunt is now gone from every
configuration and from the model's decks.

The two convergence failures recorded against the earlier build no longer occur. Without the shunt the
model bench runs at ff_cold (its ac deck had lost the operating point after the first code change), and the
power bench's transient at ff_cold runs through every code (it had stopped with "timestep too small" in the
n-well diode on dp at the 011 to 100 change). The power transient also runs through every code on Magic's
netlist with separate fingers and only the first four holds, without the shunt and, in the datasheet's
configuration, with it. That failure could not be reproduced on this build, so its cause is not known.

The model's failure does reproduce on Magic's netlist without the shunt and with only the first four
holds. After the reset to the 0 dB code, the deck's second, the ac operating point fails (gmin and source
stepping both), although the .noise run at the same code converges. With en high no node moves at 1 Tohm,
so this is the solver's path through the 272 attenuator devices, not a node left to leakage. The merged
netlist, which the configurations simulate, converges at every code. If it returns, the deck fix is an
operating point reached from the previous code's solution.

The figures with and without the shunt (signoff sim, extracted core with merged fingers; "with" is the
build before this change, with four holds and the shunt, "without" has eight holds and no shunt):

| Bench, figure | Corner | With the shunt | Without |
|---|---|---|---|
| startup, enable to settled | tt | 143.09 ns | 145.61 ns |
| startup, enable to settled | ff_cold | 132.93 ns | 136.46 ns |
| startup, enable to settled | ss_cold | 148.31 ns | 152.53 ns |
| startup, enable to settled | ss_hot | 156.37 ns | 159.81 ns |
| startup, outputs settled | tt | 115.09 ns | 137.61 ns |
| startup, outputs settled | ff_cold | 106.93 ns | 109.46 ns |
| powerdown, supply current | tt | 20.558 uA | 20.530 uA |
| powerdown, supply current | ff_cold | 25.015 uA | 24.990 uA |
| powerdown, outp | tt | 0.143 mV | 0.0015 mV |
| power, every code | tt | 13.759 mW | 13.759 mW |
| power, every code | ff_cold | 15.143 mW | 15.143 mW |
| function, echo suppression | tt | 29.089 dB | 29.132 dB |
| function, echo suppression | ff_cold | 29.119 dB | 29.117 dB |
| code_change, lowest drain and settling | tt | 0.7871 V, 53.6 ns | 0.7871 V, 53.6 ns |
| code_change, lowest drain and settling | ff_cold | 0.7148 V, 43.5 ns | 0.7148 V, 43.5 ns |
| model, gains, steps, noise, PAM-5 SNDR | tt, ff_cold | | the same to the printed digits |
| model, THD against transistors | tt | 0.227 dB | 0.227 dB |
| model, output offset sigma at 0 dB and +12 dB | tt | 13.05, 12.81 mV | 12.05, 15.61 mV |

Start-up is 2.5 to 4.2 ns slower, and the outputs up to 22 ns slower at tt, because the load nodes now start
from vdd and the V/I sources from vss, both a little farther from their operating levels than the leakage
left them. The startup row's limit is 2000 ns. The offset sigma comes from 16 mismatch copies, and the four
new devices in each copy take random draws too, so every other device's draw changes. The spread between the two
runs is within what 16 samples give (about 18% for one sigma).
