# Litvane

Litvane is the receive-path variable-gain amplifier of a 1000BASE-T style copper PHY, on IHP SG13G2
(sg13_hv MOS, rppd, cap_cmim, one 3.0 to 3.6 V supply, 0 to 85 C). It takes the hybrid's 2 Vpp
differential output through external coupling capacitors, converts it to current in a linearized PMOS V/I,
scales it in a binary current-steering attenuator, subtracts the echo-replica current at the sources of an
NMOS common-gate stage, and turns the sum back into voltage in a diode load with partial cross-coupled
positive feedback. PMOS source followers drive the ADC (1 pF differential). Four gain codes give -6, 0, +6
and +12 dB at 150 MHz of bandwidth or more.

The load expands where the V/I compresses, so part of the V/I's distortion cancels. An rppd shunt of
8.8 kOhm between the load nodes (4.4 kOhm per side) carries more than half of the signal current. The pair's
share, about 5.8 kOhm per side, is estimated from the 2.44 kOhm transimpedance that load_dc measures at tt
(extracted core). The cross pair's ratio (alpha = 0.6) and the shunt were set together on the load_thd sweep,
and the shunt was then shortened from 10.5 kOhm so that the 0 dB code sits about 0.8 dB low (design note
"THD at cold, fast corners with worst-case resistors").

```
             litvane_bias*: reference mirror and cascode bias, enable, V/I tails, fold sinks, v_cg, follower bias, input common mode
                  |               |                    |               |
 inp ---+--> litvane_vi* ---> litvane_atten* ---> fp,fn ---> litvane_sum* --> lp,ln ---> litvane_sf* --> outp
 inn ---+    (PMOS split      (PMOS pass and      fold       (NMOS common    litvane_load*  (PMOS followers,   outn
  (coupled     pair, MS in      dump units)        nodes      gate pair)      (PMOS diodes,  bulk to source)     |
   outside)    parallel,          ^                 ^                          cross pair,                     1 pF
               Ws = Wi/7)   litvane_atten_drive* repn, repp                    rppd shunt)
                            (gain-code lines)

 * drawn by layout/core.py and simulated from its extraction; the routes between the cells are estimates
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | 2 Vpp differential at most at the 0 dB code, AC-coupled; biased inside to vdd/3 |
| repp, repn | current input | replica DAC, 150 uA DC sourced into each pin plus up to 150 uA peak of signal; the DAC's output capacitance at most 0.3 pF on each pin (the benches put 1 MOhm and 0.3 pF on each pin, and the rows hold with that); the DAC's edges 0.54 ns after the hybrid's at every corner |
| outp, outn | output | 2 Vpp differential full scale into 1 pF, common mode about vdd - 0.95 V |
| ibias | current input | 50 uA flowing into the pin |
| en | input | CMOS input at vdd levels, so core-voltage logic needs a level shifter; high turns the bias on; low turns it off and holds the V/I sources, drains and the outputs at vss and the load nodes at vdd, while the input common mode stays on |
| g0, g1, g2 | input | CMOS inputs at vdd levels, so core-voltage logic needs level shifters; gain code g2 g1 g0: 000 -6 dB, 001 0 dB, 011 +6 dB, 111 +12 dB; code n passes n + 1 of 8 units, 20 log10((n + 1)/2) dB; may change during operation, the three pins within 0.5 ns of each other |

## Results

The rows below come from the clean-clone CI run of this build (`signoff run signoff/litvane.toml` inside
`make check`) over the four locked corners: tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 85 C) and
ff_cold (3.6 V, 0 C), with wcs or bcs passives at the slow and fast corners. The bias, V/I, attenuator,
summing stage, load, followers and line drivers are simulated from their extracted layout (capacitance only,
each transistor's fingers joined into one of ng fingers), and the routes between the cells from estimates in
the top cell, which is not drawn yet. signoff labels this netlist "configured" in its table. The noise row is
a .noise analysis on the same netlist, and the mismatch row runs there too, which is at least as strict as
the specification's schematic. The worst corner is named, and the range covers all four.

| Row | Limit | Worst | Range over corners | Source |
|---|---|---|---|---|
| 0 dB code gain | -2.5 to +2.5 dB | +0.67 dB (ss_cold) | -0.32 to +0.67 dB | gain bench, extracted cells |
| Step -6 to 0 dB | 5.7 to 6.3 dB | 6.025 dB (ss_hot) | 6.024 to 6.025 dB | gain bench, extracted cells |
| Step 0 to +6 dB | 5.7 to 6.3 dB | 6.039 dB (ss_hot) | 6.033 to 6.039 dB | gain bench, extracted cells |
| Step +6 to +12 dB | 5.7 to 6.3 dB | 6.096 dB (ss_hot) | 6.072 to 6.096 dB | gain bench, extracted cells |
| Bandwidth at +12 dB | at least 150 MHz | 174.9 MHz (ss_hot) | 174.9 to 209.9 MHz | ac bench, extracted cells |
| THD, 2 Vpp, 15.625 MHz, 0 dB | at most -38 dBc | -40.6 dBc (ss_hot) | -45.1 to -40.6 dBc | thd bench, extracted cells |
| Input noise at 10 MHz, +12 dB | at most 25 nV/rtHz | 16.1 (ss_hot) | 12.9 to 16.1 | noise bench (.noise), extracted cells |
| Mismatch yield, ss_hot, 20 samples | at least 19 of 20 | 20 of 20 | | mc bench, extracted cells |
| Supply power, tt, worst code | at most 15 mW | 13.97 mW | | power bench (transient), extracted cells |
| Echo suppression, whole amplifier from a powered-down start, one replica timing | at least 20 dB | 27.2 dB (ss_cold) | 27.2 to 28.6 dB | function bench, extracted cells |
| Load DC sweep gap, 20 samples each corner | at most 1 mV | 0.14 mV (ss_cold) | 0.05 to 0.14 mV | load_dc bench (two DC sweeps), extracted cells |
| Enable to settled (1%) | at most 2000 ns | 195 ns (ss_hot) | 168 to 195 ns | startup bench, extracted cells |
| PAM-5 SNDR, 0 dB code | at least 34 dB | 37.0 dB (ss_hot) | 37.0 to 40.1 dB | model bench, model fitted on the extracted cells |
| Model THD against transistors, tt | within 2 dB | 0.015 dB | | model bench, model and extracted cells |
| Locator logic bench, reset test, slack and routing | as locked | not built | | pending: the locator logic does not exist yet |
| THD, stretch row | at most -45 dBc | -40.6 dBc (ss_hot), missed | -45.1 to -40.6 dBc | thd bench, extracted cells; gates nothing |
| Bandwidth at +12 dB, stretch row | at least 250 MHz | 174.9 MHz (ss_hot), missed | 174.9 to 209.9 MHz | ac bench, extracted cells; gates nothing |

The supply power row holds at typical only, as the specification writes it. The function bench starts each
transient with en low and drives the replica port with the echo record 0.54 ns late at every corner, the
port's stated timing, scaled by the main and replica paths measured at the corner (an LMS loop's job), through
a DAC clipped at the port's range. The circuit's own path lead is 0.50 to 0.58 ns over the corners.
doc/datasheet.md (written by `make datasheet`) gives the curves behind these rows, all eight gain codes, the
noise contributors, supply rejection, the replica port, power-down, start-up and the code-change glitch.

The stretch rows are missed: THD reaches -44.8 dBc at tt but -41.4 dBc at ss_hot (stretch -45 dBc), and the
bandwidth is 168.0 MHz at ss_hot (stretch 250 MHz). Three attempts at each are recorded in the design note "THD
and bandwidth stretch rows". The best reach -43.4 dBc worst case, and 251.9 MHz at the cost of the crossed THD
and step rows, both on the schematic. None was kept. Both rows are limited at the V/I drains.

Two planted faults are in circuits, each aimed at a project row of its own at tt without samples, on the same
figure as the row it stands for, so that a fault reruns one corner and not every corner and sample (design
note "Cost of the THD transients and the planted faults"). load_latch (cross pair widened to alpha 2.4 in
schematic and layout) is caught by the load DC sweep's gap at tt (load_no_latch_fault: 1808.5 mV against
1 mV). short_attenuator_unit (one +12 dB unit's pass drain on the wrong fold node, in schematic and layout
alike, so LVS still matches) is caught by the model's +6 to +12 dB step at tt (model_step_6_12_fault: 4.90 dB
against 5.7 dB; the gain bench gives 5.13 dB).

### Corner crossings

Every crossing of ss, sf, fs and ff with 0 and 85 C, 3.0 and 3.6 V, and wcs and bcs passives (32 in all) was
run once on the schematic with the gain, margins, THD, noise and ac benches (`make crossings`, recorded in
doc/results). Every row is met at every crossing. Seven crossings became corners of
signoff/litvane_crossed.toml, which holds the gain, step, THD and bandwidth rows at the specification's limits
on the extracted cells, with eight fixed-seed mismatch samples on the steps at ff, 85 C, 3.6 V, wcs:

| Crossing | Why it is kept |
|---|---|
| ff, 85 C, 3.6 V, wcs | switches closest to triode |
| ff, 0 C, 3.6 V, wcs | follower sources leave saturation at the +12 dB peak; highest gain |
| sf, ss and fs, 0 C, 3.6 V, wcs | follower sources leave saturation at the +12 dB peak |
| ff, 0 C, 3.0 V, wcs | load cross pair at its saturation edge at the +12 dB peak |
| ss, 85 C, 3.0 V, bcs | fold sinks closest to triode; lowest gain |

On this drawing (`signoff run signoff/litvane_crossed.toml` in the CI run, SIGNOFF PASS, extracted cells) the
0 dB gain spans -1.70 dB (ss, 85 C, 3.0 V, bcs) to +0.87 dB, the worst step is 6.142 dB (+6 to +12 dB at ff,
85 C, 3.6 V, wcs; 6.113 to 6.170 dB over the 8 samples there), the bandwidth is at least 180.5 MHz, THD at
most -41.4 dBc (ss, 85 C, 3.0 V, bcs), and every one of the eight codes is within 0.152 dB of its nominal gain.
The crossings record in doc/results was made on the first drawing and was not rerun for this one.

At 0 C, 3.6 V with wcs passives the output at +12 dB full scale is up to 1.1 dB over full scale, and the
follower sources leave saturation at its high peak (-66 mV at ff). No row is taken there, and it stands in
signoff/pending as a design finding.

## Modes

A PHY uses more of the amplifier than the specification's rows name, so the modes below carry rows of the
project's own in signoff/litvane.toml, on the extracted cells at the four locked corners, and the eight codes
also in signoff/litvane_crossed.toml at its seven crossings. The figures are from the same CI run.

| Mode | Row | Limit | Worst | Range | Source |
|---|---|---|---|---|---|
| Eight codes | each code within 0.3 dB of 20 log10((n + 1)/2) from the 0 dB code | at most 0.3 dB | 0.095 dB (ss_hot) | 0.064 to 0.095 dB; 0.068 to 0.152 dB at the crossings | gain bench, extracted cells |
| Eight codes | smallest step between adjacent codes, positive | above 0 dB | 1.176 dB (ss_cold) | 1.176 to 1.184 dB; 1.177 to 1.198 dB at the crossings | gain bench, extracted cells |
| Code change | lowest V/I drain and lowest signal n-well | at least 0 V | 0.68 V (ff_cold) | 0.68 to 0.88 V | code_change bench, extracted cells |
| Code change | gate lines beyond the rails | at most 0.1 V | 0.090 V above vdd (ff_cold) | 0.061 to 0.086 V below, 0.073 to 0.090 V above | code_change bench, extracted cells |
| Code change | make-before-break overlap of a changing unit pair (a timing margin at a 0.3 V gate level) | above 0 ns | 6.7 ns (ff_cold) | 6.7 to 12.1 ns | code_change bench, extracted cells |
| Code change | output within 10 mV of the held run (1% of full scale, 8% of the -6 dB code's output) | at most 100 ns | 62.6 ns (ss_hot) | 43.6 to 62.6 ns | code_change bench, extracted cells |
| Power-down | supply current with en low, from a transient | at most 30 uA | 24.6 uA (ff_cold) | 16.6 to 24.6 uA | powerdown bench, extracted cells |
| Replica port | largest signal current the function bench asks of one pin | at most 150 uA | 104.7 uA (ff_cold) | 85.9 to 104.7 uA | function bench, extracted cells |
| Model against transistors | SNDR on three 140-symbol windows of one PAM-5 record, one ADC phase, tt | within 2 dB | 0.43 dB | | model_pam5 bench, model and extracted cells |

**Gain codes.** All eight codes are usable: code n (g2 g1 g0) passes n + 1 of the eight units, so its gain is
20 log10((n + 1)/2) dB from the 0 dB code (-6.02, 0, 3.52, 6.02, 7.96, 9.54, 10.88 and 12.04 dB).

**Code change.** The gain pins may change under signal. Each unit pair has its own pass and dump line, and
litvane_atten_drive turns the units on one after another, about 1 ns apart (g0's unit, g1's two, then g2's
four), so no more than one unit's gate charge is taken from the V/I drains at a time. Every line that turns
off is held at vss until its bit's hold ends, after the last unit has turned on, and then rises through a
current-starved pull-up and a booster, so a unit always has a path (make before break). The code_change bench
changes 111 to 000, 001 to 011 and 011 to 100, each and back, under a quarter-scale tone, with the pins driven
through 50 ohm and 1 ns edges, and once more 011 to 100 and back with g2 0.5 ns ahead and then 0.5 ns late.
It compares the output with runs held at the new code, each two tone periods long and tiled through the
interval (within 0.06 mV of a full-length held run). Settling is from the first pin's edge until the output
stays within 10 mV (1% of the 1 V full-scale peak) of the held run. The output passes through the intermediate
codes, so the glitch reached 656 mV for about 2 ns at ff_cold with the drivers' schematic, gone within the
settling time.

The slots assume that the pins move close together. At ff_cold a slot is about 0.66 ns on a rising bit, so
with g2 1 ns ahead of the others two units turn on together and a dump line dips to -0.107 V, past the -0.1 V
row; with 0.5 ns every row holds at every corner, and that is the pin table's limit. The seven dump lines of
000 to 111 still rise together when they are released and lift the fold nodes' common mode, which sets the
settling; a faster starve on every line (0.5/3.5 um) brings that release about 10 ns sooner, and the late
nodes' pull-downs (2/1 um) keep the holds within 40 mV of vss (design note "Code change: release, hold nodes
and pin skew"). The drawn drivers' routes slowed the slots until a hold ended before the last unit turned on,
so the slots' starved devices are now twice as wide and the holds' loads 0.8 pF, which lengthens settling by
about 10 ns (design note "Line drivers drawn"). The 1 ns and 0.5 ns skew cases were sized on the drivers'
schematic; the bench's 0.5 ns case holds on the drawn drivers.

**Power-down.** With en low the bias lines are pulled off, the fold clamps hold the replica pins near vss
while the DAC keeps sourcing its DC current, and small holds in the bias cell pull the V/I sources and drains
and the outputs to vss and the load nodes to vdd. Without them those nodes would be set by junction leakage
alone, and start-up would begin from a state that depends on it (design note "Code change kicks the V/I
drains", section "Operating point at ff_cold"). The supply then carries the input common-mode divider (about 20 uA at 3.3 V),
which stays on so that the coupling capacitors need not recharge. The powerdown bench takes the current from a
transient, 2 to 3 us after en falls, and the function bench starts every transient from this state.

**Replica port.** The DAC sources 150 uA DC into each pin and swings it by up to 150 uA, 300 uA differential.
Its edges must come 0.54 ns after the hybrid's at every corner, which lines the replica path up with the main
path. The function bench and the model's PAM-5 record use that one timing everywhere, and neither ever sets
the replica's timing per corner. What is set per corner is what a PHY's training would set: in the
function bench the replica's scale (the main path's gain over the replica transimpedance, both measured at
20 MHz in the same deck, as an LMS loop would set it), and in the PAM-5 record the four tap values and the
ADC phase. The function bench's DAC is a current-steering output clipped at the port's range, each pin's
total current within 0 and 300 uA, with 1 MOhm and 0.3 pF on each pin, so a corner or fault that asks more
current than the port gives shows in the residual. The bench prints the largest signal current it asked of
one pin, and the project row function_replica_range holds it within 150 uA at every corner (design note
"Replica DAC in the function bench").

The datasheet gives, for every code and corner, the largest echo that the model's record cancels to 34 dB of
SNDR, as the lowest and highest over three seeded records with the DAC current there (the same echo asks
proportionally more current at higher codes), and the suppression against a timing error of up to 0.5 ns.
With the port left open, the 0 dB gain falls by 0.54 dB at tt (gain bench with `--at replica_dc=0`,
extracted core), because the common-gate stage then carries the 150 uA per side that the DAC would source
(design note "Replica port left open").

## Model

litvane/model.py is a behavioural model of the amplifier at one corner, and litvane/fit.py fits it from block
runs. The fit splits the top cell with zero-volt ammeters between the V/I, the attenuator, the common-gate
stage and the load, and reads each block's output against its own input. Each gain code is a chain of
stages, every quantity differential:

```
v_g  = H_in * (a_1 v_s)                   input network, hybrid source behind 50 ohm to the V/I gates
i_vi = H_vi * (g(v_g)  + d/dt q_vi(v_g))  V/I, odd and even terms of Gm
i_f  = H_at * (r(i_vi) + d/dt q_at(i_vi)) attenuator, r_1 about n/8
i_r  = H_rp * (k_1 i_rep)                 replica current reaching the fold nodes, k_1 just under 1
i_l  = H_cg * (b(i_f - i_r - i_os))       common gate; the replica current and the offset join at the fold nodes
v_l  = H_ld * (z(i_l)  + d/dt q_ld(i_l))  load, expanding where the V/I compresses
v_o  = H_sf * (s(v_l)  + d/dt q_sf(v_l))  followers
```

Each static polynomial comes from a DC sweep at the code (odd and even terms, to the ninth order for the V/I,
the load and the followers). Each H is a ratio of polynomials in jf / 1 GHz with unit DC gain and up to four
stable poles, fitted to the ac run of the same split. The q terms come from a 25 MHz full-scale tone at the
0 dB code and carry the distortion that grows with frequency, mostly the attenuator's at the V/I drains
(design note "Model distortion at speed"). The replica current shares itself at the fold nodes with the
attenuator's output capacitance and its pass units' output conductance, so it reaches the common-gate stage
through a filter of its own, fitted to an ac run from the replica port at each code (design note "Model
against the transistors on PAM-5"). The small-signal gain is A = a_1 g_1 r_1 b_1 z_1 s_1 and the replica
port's transimpedance Z_T = k_1 b_1 z_1 s_1, so v_o = A v_s - Z_T i_rep with i_rep = i_repp - i_repn.

Noise is the input-referred density from .noise at each code (the output density over that code's gain),
carried to the output by the main path's response and drawn from a fixed seed. The output offset is the
spread over sixteen mismatch copies of the amplifier at each of the 0 dB and +12 dB codes, untrimmed. It splits
into a part that is the same at every code (the fold sinks and what follows) and a part that scales with the
units passed (the V/I), and the record adds one fixed-seed draw of it as a fold-node current i_os, so that the
load and the followers turn it into HD2.

In signoff the model is one command bench, model, which fits these blocks through the corner's header and
netlist (the drawn cells extracted) at every corner, and at tt also runs the whole amplifier at the thd row's
conditions (as the thd bench does) and prints the model's THD against it. A second command bench,
model_pam5, fits the model again at tt and runs the transistors on the model's own PAM-5 stimulus: the first
438 symbols of the measured record with echo and the replica current that the model trained.
Both outputs are sampled at one ADC phase, the transistors' best, and the SNDR is taken over three windows of
140 symbols, the worst difference held by the row model_pam5_agreement. The bench also prints the rms of the
model-minus-transistor waveform against the output's rms. Noise is left out of both, since devices are
silent in transient. `make model MODEL_CORNER=ss_hot` runs the model bench alone and keeps
build/model/ss_hot.json.

| Figure (model bench of the datasheet run, extracted cells) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain, -6 / 0 / +6 / +12 dB codes | -6.11 / -0.08 / 5.95 / 12.03 | -5.38 / 0.63 / 6.68 / 12.78 | -6.34 / -0.31 / 5.70 / 11.80 | -6.29 / -0.27 / 5.78 / 11.86 |
| Z_T, replica port | 2.43 kOhm | 2.58 kOhm | 2.67 kOhm | 2.21 kOhm |
| THD, model | -45.07 dBc | -43.51 dBc | -40.66 dBc | -44.63 dBc |
| THD, transistors (thd bench's conditions) | -45.05 dBc | not run | not run | not run |
| Output offset sigma, 0 dB / +12 dB (16 copies each) | 15.8 / 17.6 mV | 16.2 / 17.0 mV | 16.1 / 17.5 mV | 15.4 / 17.7 mV |
| PAM-5 SNDR, 0 dB code, with the drawn offset / without | 38.47 / 38.47 dB | 37.16 / 37.16 dB | 36.97 / 36.97 dB | 40.12 / 40.13 dB |
| Drawn offset in the record | 8.7 mV | 9.0 mV | 8.9 mV | 8.5 mV |
| PAM-5 comparison, worst window, model / transistors | 39.81 / 39.37 dB | 38.14 / 37.38 dB | 34.89 / 36.99 dB | 41.37 / 40.55 dB |
| Model-minus-transistor waveform over the output | -38.2 dB | -38.1 dB | -37.6 dB | -38.4 dB |

The datasheet's model run compares the model with the transistors at every corner (0.43, 0.76, 2.10 and
0.82 dB), where signoff's model_pam5 bench holds the difference at tt only. With every cell extracted the
model reads high at tt, ss_cold and ff_cold and low at ss_hot, where it is 2.10 dB under the transistors in
its worst window, more than the 2 dB that the tt row allows. The
output offset's spread doubled at the 0 dB code when the bias was cascoded and drawn (8.1 to 15.8 mV at tt),
and the cause is not separated yet (open item offset_spread). The drawn offset moves the SNDR by at most
0.005 dB, because the HD2 it makes through the load and the followers is far below the HD3 that sets the
distortion. The offset sigma comes from sixteen samples at each code, so it is known to about 18%, and the
samples differ from one drawing to the next, since every added device moves the fixed-seed draws.

The PAM-5 record (litvane/pam5.py) runs 125 MBd symbols with 75%/25% partial response, 0.22 V a level at the
hybrid, and four echoes of the own transmit stream, which together reach 1.7 Vpp on the measured record. The
replica is a four-tap filter at the echo delays with 10-bit coefficients, trained by least squares on one
seeded record at the corner, quantized, and held over a second record. Its current goes into the model's
replica port with 300 uA differential full scale, 1 ns edges and one timing at every corner: the DAC's edges
come 0.54 ns after the hybrid's, which lines the replica path up with the main path, since the replica
enters after the V/I and the switches. The four taps and the ADC phase are trained at each corner, and
the timing never is. The 34 dB holds with the taps trained at the operating temperature and supply, so a PHY
must keep adapting the taps, or retrain them, as the die warms and the supply moves. The ADC samples once a
symbol, and the SNDR counts everything that is not linear in the far-end symbols: distortion, the model's
noise, its drawn offset and the echo residual. The symbol records are in tests/cases. `make pam5` records
SNDR against gain code, echo level and coefficient bits in doc/results (pam5_CORNER).

The echo at the hybrid does not shrink with the gain code, while the replica enters after the attenuator, so
at +12 dB the same echo asks four times the current of the 0 dB code. The datasheet gives, for every code and
corner, the largest echo that holds 34 dB of SNDR over three seeded records and the DAC current there, and the
echo suppression against a DAC timing error of up to 0.5 ns either way.

## Drawn core

layout/core.py draws every leaf cell with gdstk, into build/gds. One function
draws a thick-oxide finger row with its contacts, and each cell places and straps its devices by hand. Each
cell has its own configuration (signoff/litvane_vi.toml and so on) with DRC, LVS, extraction and one row of
its own, judged on the whole amplifier with only that cell extracted and the others from their schematics, so
every cell sees its real neighbours. All seven are at SIGNOFF PASS. The top cell is not drawn yet.

Magic writes each gate stripe as a transistor of its own, 342 PSP devices for the four core cells against
60 transistors. `make layout` therefore has Magic extract each cell through its own configuration, and
tools/merge_fingers.py joins the fingers of each transistor into one of ng fingers, as the schematic writes
it, with their junction areas and perimeters summed, and drops transistors with all four terminals on one
net, as LVS does. The whole amplifier's configurations simulate that netlist (signoff's `extracted` key,
which matches it against the schematic before each run), and the cells' own configurations Magic's. It
halves the CPU of every whole-amplifier bench. The kit's card gives the ng form 0.8% less bandwidth than the
same fingers side by side, and more gate-resistance noise, so the extracted rows are at least as strict as
the schematic's. Mismatch is drawn once a transistor, as on the schematic (design note "Fingers merged in
the simulated extraction").

- litvane_vi: four equal n-wells in the order sn, sp, sp, sn, each holding half of its MI beside half of its
  MS, so the two tail wells and the two drains are alike and each pair is common-centroid.
- litvane_atten: every unit split into two halves, one in each row, with the sides crossed (dp upper left
  and lower right, dn the other two quarters), each side's well in two pieces joined on Metal3. Every
  group's, side's and unit's centroid is the array's centre, to the drawing grid. Each unit pair has its own
  pass and dump line, and every line runs the same 166 um out to the cell's left edge, where the drivers
  sit (91.9 to 96.1 fF each, pass and dump of a unit within 3 fF). Each piece of diffusion ends in two
  dummies, at the cell's edge and at the gap between the wells alike.
- litvane_sum: the common-gate pair ABBA BAAB, so fp and fn have equal source islands, with the end dummies
  on the row's diffusion.
- litvane_load: the diode and cross pairs ABBA with the dummies on the row's diffusion and each drain two end
  stripes, lp and ln routed as mirror images, the shunt one straight rppd body. Its vdd pin is on the Metal2
  tracks, joined on Metal3, so the 0.36 um Metal1 ring carries at most 0.24 mA a side.
- litvane_bias: strips of devices with Metal2 channels between them and Metal3 columns for the nets that span
  strips. The sinks (20 two-finger units, four blocks with ties between) and the tails (8 units) are ABBA
  with their resistors alike, each matched pair's tracks nested, drains inside sources, in adjacent columns.
  The long rppd bodies are straight segments joined on Metal1, each with its EXTBlock, and the four cap_cmim
  go up to TopMetal1. The cell is 191.9 x 170.1 um in three strips (NMOS, the resistors under the four
  cap_cmim, and the PMOS flipped), still 2.6 times the rest of the drawn cells. The routes from it to the
  other cells stay estimates in the top cell.
- litvane_atten_drive: one tile a gate line (the two pull-downs, switch, booster, starve and sense pair),
  14 tiles stacked at a 6.52 um pitch in the attenuator's line order, with the predrivers, holds, slots and
  pair inverters in strips behind them and a Metal2 bus between. Each line leaves at the attenuator's own
  line height, so the two cells abut; pass and dump of a unit are mirror images, 10.2 um (unit 0) to 44.8
  um (unit 2a) from the tile to the edge, 15.9 to 25.6 fF each. The drawn routes slowed the slots, so the
  slots' starved devices are twice as wide and the holds' loads 0.8 pF (design note "Line drivers drawn").
- litvane_sf: both current sources in one row in a vdd well, on a shared middle stripe; each follower in its
  own n-well on its output, the two halves mirror images; vss on a Metal2 spine up each side, joined on
  Metal3. The output wells (20.62 x 19.22 um each, about 40 fF at 2.35 V) are estimated in the top cell as
  the kit's n-well junction, like the core's signal wells.

| Cell | Size | Area | Own row (tt, ss_hot, ff_cold, extracted cell among schematic neighbours) |
|---|---|---|---|
| litvane_vi | 85.4 x 30.3 um | 2585 um2 | THD of the V/I's drain current in the amplifier, -46.26, -41.66 and -47.76 dBc (limit -41 dBc) |
| litvane_atten | 168.2 x 32.1 um | 5396 um2 | the three steps of the fold current in the amplifier, 6.023 to 6.101 dB (limit 5.7 to 6.3 dB) |
| litvane_sum | 20.3 x 13.5 um | 274 um2 | fold-node input resistance in the amplifier, 256.5, 284.4 and 240.6 ohm (limit 400 ohm) |
| litvane_load | 37.7 x 21.6 um | 815 um2 | DC sweep gap of the load with its real neighbours, 0.030, 0.028 and 0.029 mV (limit 1 mV) |
| litvane_sf | 77.9 x 42.9 um | 3339 um2 | follower bandwidth, load nodes to outputs at +12 dB into 1 pF, 331.2, 297.4 and 353.5 MHz (limit 250 MHz) |
| litvane_bias | 191.9 x 170.1 um | 32631 um2 | second harmonic at 2 Vpp without mismatch, -96.2, -89.4 and -94.2 dBc (limit -70 dBc) |
| litvane_atten_drive | 107.3 x 127.3 um | 13651 um2 | lowest gate line over 000 to 111 and back, -0.027, -0.024 and -0.031 V (limit -0.1 V) |
| Drawn cells | | 58691 um2 | |

The own rows are from each cell's configuration (`signoff run signoff/litvane_vi.toml` and so on) in the CI
run of this build. The neighbours that each cell's own configuration keeps on their schematics are the drawn
cells' schematics, so each own row sees only its own cell's wiring.

**Diffusion ends.** In the attenuator's end half-units (g2a at the outer ends, g2d at the gap between the
wells) the pass pairs are the first and fourth from the end and the dump pairs the second and third, and two
dummies put the nearest active gate 2.70 um from the diffusion's end and 3.32 um from the well's edge (1.52
and 2.14 um with one dummy). A length-of-diffusion or well-proximity shift that falls off linearly along the
row therefore cancels between pass and dump. What is left is the curvature of that fall-off and the own-dump
pair lying 2.36 um nearer the end than the other-dump pair. Both are the same on dp and dn, so they can move
a unit's weight but not one side against the other. The kit's hv PMOS card has no stress or well-proximity
terms, so no bench shows them (design note "Attenuator diffusion ends and gate lines").

**Floorplan.** The V/I sits at the attenuator's right end and the line drivers at its left end. The V/I's dn
track lies above dp, and the array's right end offers dn in its upper row and dp in its lower, so the two
drain routes are mirror images about the array's mid-height, where from the left end they would cross. The
16 gate lines run straight from the drivers; inside the drawn driver cell each line runs 10.2 to 44.8 um from
its tile to the cell's edge. The summing stage, load and followers stack
above the array's centre, with fp rising on the left and fn on the right, and the bias cell lies below, with
the fold sinks under the array's centre and the V/I tails under the V/I. doc/floorplan.png (generated by
layout/floorplan.py) shows the macro at about 348 x 205 um with every pair's route order, with the bias cell,
followers and drivers as boxes of estimated size. It was made before they were drawn, and the drawn bias cell
(191.9 x 170.1 um against a 238 x 42 um box) and drivers (107.3 x 127.3 um against 58 x 40 um) do not fit
it, so the floorplan is redone with the top cell (design note "Macro floorplan").

Matched pairs, extracted (Magic, capacitance only) from the first drawing and from this one:

| Pair | Quantity | First drawing | Now |
|---|---|---|---|
| V/I sp / sn | n-well | 879 um2, 128 um / 1197 um2, 230 um | 1033 um2, 184 um each |
| V/I sp / sn | well junction at 1.9 V, tt | 70 / 113 fF (linear estimate) | 100 / 100 fF (kit's diode) |
| V/I sp / sn | wiring | 103.3 / 114.1 fF | 108.4 / 107.9 fF |
| V/I dp / dn | drain diffusion | 41.8 / 48.4 um2 | 48.4 / 48.4 um2 |
| V/I dp / dn | wiring | 43.1 / 49.9 fF | 47.4 / 47.4 fF |
| attenuator dp / dn | wiring | 162.0 / 162.2 fF | 160.9 / 160.8 fF |
| attenuator dp / dn | n-well, each | 1329 um2, 327 um | 1403 um2, 361 um (two pieces) |
| attenuator fp / fn | wiring | 125.8 / 125.8 fF | 126.9 / 126.3 fF |
| summing fp / fn | source diffusion | 24.2 / 21.2 um2 | 28.0 / 28.0 um2 |
| summing fp / fn | wiring | 23.7 / 20.6 fF | 23.4 / 23.4 fF |
| load lp / ln | drain diffusion | 7.07 / 3.95 um2 | 7.07 / 7.07 um2 |
| load lp / ln | wiring | 18.7 / 12.4 fF | 18.9 / 18.9 fF |

Junction area and perimeter per node, drawn and as Magic extracts them (um2, um; from the extracted netlists
of this drawing):

| Node pair | Cell | Diffusion | Drawn, each node | Extracted, p / n node |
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

Magic puts a node's whole diffusion on the first shorted dummy that touches it. On sp/sn and dp/dn that
dummy's bulk is the node itself, so the lump carries no voltage and loads nothing. On fp and fn the lumps sit
on both sides and differ by 1.5 um2 (about 1 fF). A run with the lump on fp alone moved HD2 at ss_hot from
-91.9 to -82.3 dBc and no row, so no row rests on it (design note "Core trunks, the load's supply pin and
junction lumps").

The gradient across the attenuator's rows that the first drawing turned into a side-to-side error is not in
any simulation here, since the kit's mismatch models are random only. It is removed by the drawing itself:
the centroids above are computed from the finger positions. What the simulations do show is that the
balanced V/I took its own second harmonic from about -82 dBc to -113 dBc at ss_hot (vi_cell bench, extracted
V/I), and the mismatch figures below:

| Over mismatch | First drawing | Now |
|---|---|---|
| Output offset sigma, 0 dB / +12 dB code, tt (model bench) | 8.9 / 15.0 mV (8 copies) | 8.1 / 13.4 mV (16 copies) |
| HD2 of the 2 Vpp tone, ss_hot, 10 samples, best / median / worst (datasheet) | -64.6 / -63.2 / -59.0 dBc | -82.2 / -69.3 / -62.1 dBc |

Every n-well on a signal node (the attenuator's on dp and dn, the V/I's on sp and sn) is the kit's n-well to
substrate diode (ddnwpsub) at the drawn area and perimeter, in the top cell, because the extraction holds no
well junction. Magic extracts the load shunt's body as a net of its own (6.6 fF to vss behind 1e15 ohm): it
places every resistor body's capacitance on a separate net, and the kit's rppd model already holds that
capacitance, so the net is left as it is. doc/results/trunk_widths.md gives every core trunk's width and DC
current at 85 C against the kit's current-density rule (SG13G2 Process Specification, section "Maximum
Current Densities"), with the fold nodes carrying the whole sink current (1.52 mA at ss_hot); none is over
it. doc/layout_core.png shows the four cells at one scale (generated by
layout/plot.py). A planted layout slip (one unit's dump gates strapped to its pass line) is caught by the
attenuator's LVS.

## Use

Two commands do all the set-up and work on a fresh machine of this kind (IHP SG13G2 in $PDK_ROOT, ngspice 45):

```
make sim      # the whole amplifier at typical: every bench at tt, figures printed
make check    # the tests: pytest, then signoff run on every configuration in signoff/, then the open items
```

`make check` needs `signoff`, the project's sign-off tool, installed on the machine. It judges every row of
the specification over the corners and mismatch samples. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make check` prints.
Other targets: `make layout` (the core's GDS into build/gds, which `make sim` and `make check` run first),
`make corners` (the locked and crossed corners), `make mc` (for example `make mc CORNER=ss VDD=3.0 TEMP=85`),
`make mc-lowv N=200`, `make design` (the design benches at tt, on the schematic because some probe devices by name), `make margins` (saturation margins at both
slow corners and the two crossings that bound the switches and the sinks) and `make crossings` (all 32
crossings), `make model` and `make pam5` (both at MODEL_CORNER, tt by default), and `make datasheet`
(doc/datasheet.md and its curves, from the runs of sweeps/datasheet.toml and the model bench at the four
corners, 12.1 minutes of wall time and 43.0 core-minutes of CPU on 8 cores in this build).

## Run time

CI runs `.ci/run` on a fresh clone: it installs make, time and the Python packages, then `make check` under
/usr/bin/time, and prints the CPU time (user and system, every process under it) of the whole. `make check`
prints each configuration's CPU time, and each bench's core-minutes summed from the wall time of its
one-thread runs (tools/run_times.py), which reads a little high where the machine was shared. The budget is
130 core-minutes before the macro and the locator, and 200 with them, so that a 2-core machine finishes
within CI's 120 minutes.

The clean-clone run of commit 624b434 (this build's circuits, benches and configurations; empty HOME, 8 cores,
nothing else running) took 55.0 core-minutes of CPU (3236 s user, 67 s system) and 12.1 minutes of wall time.
Earlier clean-clone runs took 66.3 core-minutes (commit fdf4707) and 98.4 (commit 2289f5c), on circuits,
benches and configurations that differ from these only in two Metal2 spaces of the drawn attenuator and
followers; the cause of the spread was not looked into, so the budget is judged on the 98.4.

| Configuration | CPU, core-minutes |
|---|---|
| litvane (the locked configuration) | 44.2 |
| litvane_crossed | 3.6 |
| litvane_atten | 2.0 |
| litvane_atten_drive | 1.5 |
| litvane_vi | 1.0 |
| litvane_bias | 0.8 |
| litvane_load | 0.4 |
| litvane_sf | 0.4 |
| litvane_sum | 0.4 |
| whole of CI, pytest and set-up included | 55.0 |

| Bench (configuration litvane unless named) | Runs | Wall of its runs, core-minutes |
|---|---|---|
| function | 4 | 10.8 |
| code_change | 4 | 5.9 |
| model | 4 | 7.3 |
| load_dc | 81 | 5.8 |
| mc | 20 | 5.7 |
| model_pam5 | 1 | 2.9 |
| faults (short_attenuator_unit, load_latch) | 4 | 3.6 |
| litvane_crossed, gain, thd and ac | 29 | 3.5 |
| startup, gain, thd, power, powerdown, noise, ac | 25 | 3.4 |
| the seven cells' own benches and the layout slip | 22 | 4.5 |

The review run before these changes took about 250 core-minutes, and the first clean-clone run after the
first cuts 153.8. What was cut, each with its figures before and after in a design note: the THD transients
measure one period after three of settling at a 0.2 ns step (vi_cell and ds_thd at 0.1 ns), which moves no
THD figure by more than 0.003 dB ("Cost of the THD transients and the planted faults"); each planted fault is
aimed at a project row at tt without samples (same note); the function bench's burst starts at 0.3 us and its
transients run at ngspice's plain integration tolerance with a 0.5 ns cap, which moves the suppression by 0.3
dB ("Function bench run time"); the model's transistor THD runs at tt only, and its PAM-5 comparison in a
bench of its own at tt ("Model against the transistors on PAM-5"); the start-up bench's idle time is cut; the
code_change bench's held runs are two tone periods tiled through the interval ("Code change: release, hold
nodes and pin skew"); the drawn cells are simulated with each transistor's fingers joined, which halves the
PSP devices; and KLU solves every deck without .noise, since the extracted bias cell and drivers filled the
matrix in ("Fingers merged in the simulated extraction"). The mismatch and noise rows stay on the extracted
cells. Drawing the bias cell and the drivers took a run without KLU to 161 core-minutes.

`make sim` runs the main benches at tt side by side, so the function bench sets its wall time. It was not
timed again on this build; on the build before the fingers were joined it took 11.4 minutes of wall and 814 s
of CPU on a clean clone while a CI run shared the machine. `make datasheet` took 12.1 minutes on 8 cores in
this build, with nothing else running.

Longer runs are make targets whose results are kept in doc/results, failures included: `make mc-lowv N=200`,
`make crossings`, `make margins` and `make pam5`. doc/results/README.md says which drawing made each record:
pam5_CORNER is from this one, and mc_lowv, crossings and the margin listings from earlier drawings, not rerun.
