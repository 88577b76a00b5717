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
             litvane_bias: reference mirror, enable, V/I tails, fold sinks, v_cg, follower bias, input common mode
                  |               |                    |               |
 inp ---+--> litvane_vi* ---> litvane_atten* ---> fp,fn ---> litvane_sum* --> lp,ln ---> litvane_sf ---> outp
 inn ---+    (PMOS split      (PMOS pass and      fold       (NMOS common    litvane_load*  (PMOS followers,   outn
  (coupled     pair, MS in      dump units)        nodes      gate pair)      (PMOS diodes,  bulk to source)     |
   outside)    parallel,          ^                 ^                          cross pair,                     1 pF
               Ws = Wi/7)   litvane_atten_drive  repn, repp                    rppd shunt)
                            (gain-code lines)

 * drawn by layout/core.py and simulated from its extraction; the others are schematic
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | 2 Vpp differential at most at the 0 dB code, AC-coupled; biased inside to vdd/3 |
| repp, repn | current input | replica DAC, 150 uA DC sourced into each pin plus up to 150 uA peak of signal; the DAC's edges 0.54 ns after the hybrid's at every corner |
| outp, outn | output | 2 Vpp differential full scale into 1 pF, common mode about vdd - 0.95 V |
| ibias | current input | 50 uA sunk into the pin |
| en | input | high turns the bias on; low turns it off and holds the V/I drains and the outputs at vss, while the input common mode stays on |
| g0, g1, g2 | input | gain code g2 g1 g0: 000 -6 dB, 001 0 dB, 011 +6 dB, 111 +12 dB; code n passes n + 1 of 8 units, 20 log10((n + 1)/2) dB, and may change during operation |

## Results

The rows below come from `signoff run signoff/litvane.toml` over the four locked corners: tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, 0 C), with wcs or bcs passives at the slow and
fast corners. The V/I, attenuator, summing stage and load are simulated from their extracted layout
(capacitance only), and the bias, line drivers and followers from their schematics with estimated wire loads.
signoff labels such a mixed netlist "schematic" in its table. The noise row is a .noise analysis on the same
netlist. The worst corner is named, and the range covers all four.

| Row | Limit | Worst | Range over corners | Source |
|---|---|---|---|---|
| 0 dB code gain | -2.5 to +2.5 dB | +0.52 dB (ss_cold) | -0.49 to +0.52 dB | gain bench, extracted core |
| Step -6 to 0 dB | 5.7 to 6.3 dB | 6.025 dB (ss_hot) | 6.024 to 6.025 dB | gain bench, extracted core |
| Step 0 to +6 dB | 5.7 to 6.3 dB | 6.037 dB (ss_hot) | 6.032 to 6.037 dB | gain bench, extracted core |
| Step +6 to +12 dB | 5.7 to 6.3 dB | 6.088 dB (ss_hot) | 6.067 to 6.088 dB | gain bench, extracted core |
| Bandwidth at +12 dB | at least 150 MHz | 168.5 MHz (ss_hot) | 168.5 to 200.5 MHz | ac bench, extracted core |
| THD, 2 Vpp, 15.625 MHz, 0 dB | at most -38 dBc | -41.4 dBc (ss_hot) | -44.8 to -41.4 dBc | thd bench, extracted core |
| Input noise at 10 MHz, +12 dB | at most 25 nV/rtHz | 16.2 (ss_hot) | 12.7 to 16.2 | noise bench (.noise), extracted core |
| Mismatch yield, ss_hot, 20 samples | at least 19 of 20 | 20 of 20 | | mc bench, extracted core |
| Supply power, tt, worst code | at most 15 mW | 13.76 mW | | power bench (transient), extracted core |
| Echo suppression, whole amplifier, one replica timing | at least 20 dB | 27.5 dB (ss_cold) | 27.5 to 28.8 dB | function bench, extracted core |
| Load DC sweep gap, 20 samples each corner | at most 1 mV | 0.12 mV (ss_cold) | 0.01 to 0.12 mV | load_dc bench (two DC sweeps), extracted core |
| Enable to settled (1%) | at most 2000 ns | 156 ns (ss_hot) | 133 to 156 ns | startup bench, extracted core |
| PAM-5 SNDR, 0 dB code | at least 34 dB | 37.4 dB (ss_cold) | 37.4 to 40.0 dB | model bench, model fitted on the extracted core |
| Model THD against transistors, tt | within 2 dB | 0.23 dB | 0.23 to 0.75 dB at the four corners | model bench, model and extracted core |
| Locator logic bench, reset test, slack and routing | as locked | not built | | pending: the locator logic does not exist yet |
| THD, stretch row | at most -45 dBc | -41.4 dBc (ss_hot), missed | -44.8 to -41.4 dBc | thd bench, extracted core; gates nothing |
| Bandwidth at +12 dB, stretch row | at least 250 MHz | 168.5 MHz (ss_hot), missed | 168.5 to 200.5 MHz | ac bench, extracted core; gates nothing |

The supply power row holds at typical only, as the specification writes it. The function bench drives the
replica port with the echo record 0.54 ns late at every corner, the port's stated timing, and scales it by
the main and replica paths measured at the corner (an LMS loop's job); the circuit's own path lead is 0.50
to 0.58 ns over the corners. doc/datasheet.md (written by `make datasheet`) gives the curves behind these rows, all eight gain
codes, the noise contributors, supply rejection, the replica port, power-down, start-up and the code-change
glitch.

The stretch rows are missed: THD reaches -44.8 dBc at tt but -41.4 dBc at ss_hot (stretch -45 dBc), and the
bandwidth is 168.5 MHz at ss_hot (stretch 250 MHz). Three attempts at each are recorded in the design note "THD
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
on the extracted core, with eight fixed-seed mismatch samples on the steps at ff, 85 C, 3.6 V, wcs:

| Crossing | Why it is kept |
|---|---|
| ff, 85 C, 3.6 V, wcs | switches closest to triode |
| ff, 0 C, 3.6 V, wcs | follower sources leave saturation at the +12 dB peak; highest gain |
| sf, ss and fs, 0 C, 3.6 V, wcs | follower sources leave saturation at the +12 dB peak |
| ff, 0 C, 3.0 V, wcs | load cross pair at its saturation edge at the +12 dB peak |
| ss, 85 C, 3.0 V, bcs | fold sinks closest to triode; lowest gain |

On this drawing (`signoff run signoff/litvane_crossed.toml`, SIGNOFF PASS, extracted core) the 0 dB gain
spans -1.88 dB (ss, 85 C, 3.0 V, bcs) to +1.05 dB, the worst step is 6.152 dB (+6 to +12 dB at ff, 85 C,
3.6 V, wcs; 6.133 to 6.157 dB over the 8 samples there), the bandwidth is at least 172.6 MHz, THD at most
-39.7 dBc (ff, 0 C, 3.6 V, wcs), and every one of the eight codes is within 0.164 dB of its nominal gain.
The crossings record in doc/results was made on the first drawing and was not rerun for this one.

At 0 C, 3.6 V with wcs passives the output at +12 dB full scale is up to 1.1 dB over full scale, and the
follower sources leave saturation at its high peak (-66 mV at ff). No row is taken there, and it stands in
signoff/pending as a design finding.

## Modes

A PHY uses more of the amplifier than the specification's rows name, so the modes below carry rows of the
project's own in signoff/litvane.toml, on the extracted core at the four locked corners, and the eight codes
also in signoff/litvane_crossed.toml at its seven crossings.

| Mode | Row | Limit | Worst | Range | Source |
|---|---|---|---|---|---|
| Eight codes | each code within 0.3 dB of 20 log10((n + 1)/2) from the 0 dB code | at most 0.3 dB | 0.085 dB (ss_hot) | 0.058 to 0.085 dB; 0.063 to 0.164 dB at the crossings | gain bench, extracted core |
| Eight codes | smallest step between adjacent codes, positive | above 0 dB | 1.174 dB (ss_cold) | 1.174 to 1.181 dB; 1.176 to 1.201 dB at the crossings | gain bench, extracted core |
| Code change | lowest V/I drain and lowest signal n-well | at least 0 V | 0.71 V (ff_cold) | 0.71 to 0.87 V | code_change bench, extracted core |
| Code change | gate lines beyond the rails | at most 0.1 V | 0.058 V below vss (ff_cold) | 0.047 to 0.058 V below, 0.032 to 0.044 V above | code_change bench, extracted core |
| Code change | make-before-break overlap of a changing unit pair | above 0 ns | 13.4 ns (ff_cold) | 13.4 to 24.6 ns | code_change bench, extracted core |
| Code change | output within 1% of the held run | at most 100 ns | 63.5 ns (ss_hot) | 43.6 to 63.5 ns | code_change bench, extracted core |
| Power-down | supply current with en low, from a transient | at most 30 uA | 25.0 uA (ff_cold) | 16.8 to 25.0 uA | powerdown bench, extracted core |
| Model against transistors | SNDR on the same 170-symbol PAM-5 record, tt | within 2 dB | 0.24 dB | | model bench, model and extracted core |

**Gain codes.** All eight codes are usable: code n (g2 g1 g0) passes n + 1 of the eight units, so its gain is
20 log10((n + 1)/2) dB from the 0 dB code (-6.02, 0, 3.52, 6.02, 7.96, 9.54, 10.88 and 12.04 dB).

**Code change.** The gain pins may change under signal. Each unit pair has its own pass and dump line, and
litvane_atten_drive turns the units on one after another, about 1 ns apart (g0's unit, g1's two, then g2's
four), so no more than one unit's gate charge is taken from the V/I drains at a time. Every line that turns
off is held at vss until its bit's hold ends, after the last unit has turned on, and then rises through a
current-starved pull-up and a booster, so a unit always has a path (make before break). The code_change bench
changes 111 to 000 and back, and 001 to 011 and back, under a quarter-scale tone, with the pins driven through
50 ohm and 1 ns edges, and compares the output with runs held at the new code. Settling is from the pin's
edge until the output stays within 10 mV (1% of the 1 V full-scale peak) of the held run. With the drivers of
the first drawing, the V/I drains fell to -0.15 V at tt (design note "Code change kicks the V/I drains").
The output still passes through the intermediate codes, so the glitch is 380 to 460 mV, gone within the
settling time.

**Power-down.** With en low the bias lines are pulled off and the fold clamps hold the replica pins near vss
while the DAC keeps sourcing its DC current. The supply then carries the input common-mode divider (about
20 uA at 3.3 V), which stays on so that the coupling capacitors need not recharge. The powerdown bench takes
the current from a transient, 2 to 3 us after en falls.

**Replica port.** The DAC sources 150 uA DC into each pin and swings it by up to 150 uA, 300 uA differential.
Its edges must come 0.54 ns after the hybrid's at every corner, which lines the replica path up with the main
path; the function bench and the model's PAM-5 record use that one timing everywhere. At the 0 dB code the
record holds 34 dB of SNDR up to 1.75 times its echoes (model fitted on the schematic at tt), and the datasheet gives the figure for every
code (where the same echo asks proportionally more current) and the suppression against a timing error of up
to 0.5 ns. With the port left open, the 0 dB gain falls by 0.54 dB at tt (gain bench with
`--at replica_dc=0`, extracted core), because the common-gate stage then carries the 150 uA per side that the
DAC would source (design note "Replica port left open").

## Model

litvane/model.py is a behavioural model of the amplifier at one corner, and litvane/fit.py fits it from block
runs. The fit splits the top cell with zero-volt ammeters between the V/I, the attenuator, the common-gate
stage and the load, and reads each block's output against its own input. Each gain code is a chain of
stages, every quantity differential:

```
v_g  = H_in * (a_1 v_s)                   input network, hybrid source behind 50 ohm to the V/I gates
i_vi = H_vi * (g(v_g)  + d/dt q_vi(v_g))  V/I, odd and even terms of Gm
i_f  = H_at * (r(i_vi) + d/dt q_at(i_vi)) attenuator, r_1 about n/8
i_l  = H_cg * (b(i_f - i_rep - i_os))     common gate; the replica current and the offset join at the fold nodes
v_l  = H_ld * (z(i_l)  + d/dt q_ld(i_l))  load, expanding where the V/I compresses
v_o  = H_sf * (s(v_l)  + d/dt q_sf(v_l))  followers
```

Each static polynomial comes from a DC sweep at the code (odd and even terms, to the ninth order for the V/I,
the load and the followers). Each H is a ratio of polynomials in jf / 1 GHz with unit DC gain and up to four
stable poles, fitted to the ac run of the same split. The q terms come from a 25 MHz full-scale tone at the
0 dB code and carry the distortion that grows with frequency, mostly the attenuator's at the V/I drains
(design note "Model distortion at speed"). The small-signal gain is A = a_1 g_1 r_1 b_1 z_1 s_1 and the
replica port's transimpedance Z_T = b_1 z_1 s_1, so v_o = A v_s - Z_T i_rep with i_rep = i_repp - i_repn.

Noise is the input-referred density from .noise at each code (the output density over that code's gain),
carried to the output by the main path's response and drawn from a fixed seed. The output offset is the
spread over sixteen mismatch copies of the amplifier at each of the 0 dB and +12 dB codes, untrimmed. It splits
into a part that is the same at every code (the fold sinks and what follows) and a part that scales with the
units passed (the V/I), and the record adds one fixed-seed draw of it as a fold-node current i_os, so that the
load and the followers turn it into HD2.

In signoff it is one command bench, model, which runs these blocks through the corner's header and netlist
(the drawn cells extracted), then the whole amplifier at the thd row's conditions, and prints the model's THD
against it. At tt it also runs the transistors on the first 170 symbols of the model's PAM-5 record with
echo and replica, the same stimulus as the model, and computes both SNDRs the same way at each one's best
ADC phase. Noise is left out of both, since devices are silent in transient. That comparison takes about four
minutes a corner on the extracted core, so the model bench runs it at tt, where the row holds it, and the
datasheet's run at every corner. `make model MODEL_CORNER=ss_hot` runs the bench alone and keeps
build/model/ss_hot.json.

| Figure (model bench, extracted core) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain, -6 / 0 / +6 / +12 dB codes | -6.08 / -0.06 / 5.97 / 12.05 | -5.53 / 0.49 / 6.53 / 12.61 | -6.51 / -0.49 / 5.52 / 11.61 | -6.05 / -0.03 / 6.05 / 12.15 |
| Z_T, replica port | 2.46 kOhm | 2.58 kOhm | 2.67 kOhm | 2.27 kOhm |
| THD, model / transistors | -44.55 / -44.78 dBc | -43.18 / -43.71 dBc | -40.67 / -41.42 dBc | -42.81 / -42.27 dBc |
| Output offset sigma, 0 dB / +12 dB (16 copies each) | 10.7 / 10.9 mV | 10.5 / 10.7 mV | 10.0 / 10.6 mV | 11.3 / 11.2 mV |
| PAM-5 SNDR, 0 dB code, with the drawn offset / without | 38.42 / 38.42 dB | 37.36 / 37.37 dB | 38.72 / 38.72 dB | 39.96 / 39.97 dB |
| Drawn offset in the record | 5.9 mV | 5.8 mV | 5.5 mV | 6.2 mV |
| Short record, model / transistors | 38.73 / 38.48 dB | not run | not run | not run |

The drawn offset moves the SNDR by at most 0.01 dB: the HD2 it makes through the load and the followers is
far below the HD3 that sets the distortion. A run of the short record at every corner on an earlier build of
this drawing (model bench with the transistors' record at all four corners) gave 0.29, 0.57 and 2.17 dB of
difference at tt, ss_cold and ss_hot, the model reading high at ss_hot; the row holds the difference at tt
only. The offset sigma comes from sixteen samples at each code, so it is known to about 18%, and the samples
differ from the earlier eight, which gave 8.9 and 15.0 mV at tt.

The PAM-5 record (litvane/pam5.py) runs 125 MBd symbols with 75%/25% partial response, 0.22 V a level at the
hybrid, and four echoes of the own transmit stream, which together reach 1.7 Vpp on the measured record. The
replica is a four-tap filter at the echo delays with 10-bit coefficients, trained by least squares on one
seeded record at the corner, quantized, and held over a second record. Its current goes into the model's
replica port with 300 uA differential full scale, 1 ns edges and one timing at every corner: the DAC's edges
come 0.54 ns after the hybrid's, which lines the replica path up with the main path, since the replica
enters after the V/I and the switches. Only the ADC phase is trained at each corner. The ADC samples once a
symbol, and the SNDR counts everything that is not linear in the far-end symbols: distortion, the model's
noise, its drawn offset and the echo residual. The symbol records are in tests/cases. `make pam5` records
SNDR against gain code, echo level and coefficient bits in doc/results (pam5_CORNER).

The echo at the hybrid does not shrink with the gain code, while the replica enters after the attenuator, so
at +12 dB the same echo asks four times the current of the 0 dB code. The datasheet gives, for every code and
corner, the largest echo that holds 34 dB of SNDR and the DAC current there, and the echo suppression against
a DAC timing error of up to 0.5 ns either way.

## Drawn core

layout/core.py draws the four core cells with gdstk, into build/gds. One function draws a thick-oxide finger
row with its contacts, and each cell places and straps its devices by hand. Each cell has its own
configuration (signoff/litvane_vi.toml and so on) with DRC, LVS, extraction and one row of its own, judged on
the whole amplifier with only that cell extracted and the others from their schematics, so every cell sees its
real neighbours. All four are at SIGNOFF PASS.

- litvane_vi: four equal n-wells in the order sn, sp, sp, sn, each holding half of its MI beside half of its
  MS, so the two tail wells and the two drains are alike and each pair is common-centroid.
- litvane_atten: every unit split into two halves, one in each row, with the sides crossed (dp upper left
  and lower right, dn the other two quarters), each side's well in two pieces joined on Metal3. Every
  group's, side's and unit's centroid is the array's centre, to the drawing grid. Each unit pair has its own
  pass and dump line, for the code-change sequence.
- litvane_sum: the common-gate pair ABBA BAAB, so fp and fn have equal source islands, with the end dummies
  on the row's diffusion.
- litvane_load: the diode and cross pairs ABBA with the dummies on the row's diffusion and each drain two end
  stripes, lp and ln routed as mirror images, the shunt one straight rppd body.

| Cell | Size | Area | Own row (tt, ss_hot, ff_cold, extracted cell among schematic neighbours) |
|---|---|---|---|
| litvane_vi | 85.4 x 30.3 um | 2585 um2 | THD of the V/I's drain current in the amplifier, -46.1, -41.8 and -47.9 dBc (limit -41 dBc) |
| litvane_atten | 163.5 x 32.1 um | 5245 um2 | the three steps of the fold current in the amplifier, 6.02 to 6.10 dB (limit 5.7 to 6.3 dB) |
| litvane_sum | 20.3 x 13.5 um | 274 um2 | fold-node input resistance in the amplifier, 259, 279 and 253 ohm (limit 400 ohm) |
| litvane_load | 37.7 x 21.6 um | 815 um2 | DC sweep gap of the load with its real neighbours, 0.031, 0.026 and 0.040 mV (limit 1 mV) |
| Core | | 8919 um2 | |

Matched pairs, extracted (Magic, capacitance only) from the first drawing and from this one:

| Pair | Quantity | First drawing | Now |
|---|---|---|---|
| V/I sp / sn | n-well | 879 um2, 128 um / 1197 um2, 230 um | 1033 um2, 184 um each |
| V/I sp / sn | well junction at 1.9 V, tt | 70 / 113 fF (linear estimate) | 100 / 100 fF (kit's diode) |
| V/I sp / sn | wiring | 103.3 / 114.1 fF | 108.4 / 107.9 fF |
| V/I dp / dn | drain diffusion | 41.8 / 48.4 um2 | 48.4 / 48.4 um2 |
| V/I dp / dn | wiring | 43.1 / 49.9 fF | 47.4 / 47.4 fF |
| attenuator dp / dn | wiring | 162.0 / 162.2 fF | 158.6 / 158.5 fF |
| attenuator dp / dn | n-well, each | 1329 um2, 327 um | 1363 um2, 352 um (two pieces) |
| attenuator fp / fn | wiring | 125.8 / 125.8 fF | 124.3 / 123.1 fF |
| summing fp / fn | source diffusion | 24.2 / 21.2 um2 | 28.0 / 28.0 um2 |
| summing fp / fn | wiring | 23.7 / 20.6 fF | 23.4 / 23.4 fF |
| load lp / ln | drain diffusion | 7.07 / 3.95 um2 | 7.07 / 7.07 um2 |
| load lp / ln | wiring | 18.7 / 12.4 fF | 18.6 / 18.5 fF |

The gradient across the attenuator's rows that the first drawing turned into a side-to-side error is not in
any simulation here, since the kit's mismatch models are random only. It is removed by the drawing itself:
the centroids above are computed from the finger positions. What the simulations do show is that the
balanced V/I took its own second harmonic from about -82 dBc to -113 dBc at ss_hot (vi_cell bench, extracted
V/I), and the mismatch figures below:

| Over mismatch | First drawing | Now |
|---|---|---|
| Output offset sigma, 0 dB / +12 dB code, tt (model bench) | 8.9 / 15.0 mV (8 copies) | 10.7 / 10.9 mV (16 copies) |
| HD2 of the 2 Vpp tone, ss_hot, 10 samples, best / median / worst (datasheet) | -64.6 / -63.2 / -59.0 dBc | not rerun: the datasheet was not regenerated in this build |

Every n-well on a signal node (the attenuator's on dp and dn, the V/I's on sp and sn) is the kit's n-well to
substrate diode (ddnwpsub) at the drawn area and perimeter, in the top cell, because the extraction holds no
well junction. Magic extracts the load shunt's body as a net of its own (6.6 fF to vss behind 1e15 ohm): it
places every resistor body's capacitance on a separate net, and the kit's rppd model already holds that
capacitance, so the net is left as it is. doc/results/trunk_widths.md gives every core trunk's width and DC
current at 85 C against the kit's current-density rule (SG13G2 Process Specification, section "Maximum
Current Densities"); none is over it, and the load's 0.36 um Metal1 vdd ring must be fed on its Metal2 vdd
tracks rather than at its label alone. doc/layout_core.png shows the four cells at one scale (generated by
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
corners, about 12 minutes on 8 cores).

## Run time

CI runs `.ci/run` on a fresh clone: it installs make and the Python packages, then `make check`, which draws
the core and runs every configuration. Corners and samples run side by side, one ngspice thread each, and the
THD benches measure one period after three of settling, at a 0.2 ns step (vi_cell and ds_thd at 0.1 ns),
which moves no THD figure by more than 0.003 dB from the former eight periods at 0.1 ns in under a third of
the CPU (design note "Cost of the THD transients and the planted faults"). In a clean-clone run with an empty HOME on 8 cores, the
locked configuration's spec check took 1562 s (about 26 minutes) and its two planted faults 567 s, and the
run had reached 36 minutes by the end of the locked configuration.
Most of it is the function bench (its three 3 us transients take 12 to 17 minutes a corner on the extracted
core with the diode well models) beside the model bench (about 10 minutes at tt with the transistors' short
PAM-5 record, 5 minutes elsewhere) and the code_change bench (about 4 minutes a corner). The whole of CI
therefore runs well past the 20 minutes aimed at, within its 120-minute limit; shortening the function
bench's record is the first lever.

Longer runs are make targets whose results are kept in doc/results, failures included: `make mc-lowv N=200`,
`make crossings`, `make margins` and `make pam5`. Their records there (mc_lowv, crossings, the margin listings
and pam5_CORNER) were made on the first drawing, with the 100 uA replica port and the DAC phase trained at each
corner, and were not rerun for this one. `make datasheet` takes about 15 minutes on 8 cores; doc/datasheet.md
was also not regenerated for this drawing, so its figures are those of the first drawing, while its generator
(tools/datasheet.py) already holds the new sections: the replica timing against a timing error, the largest
echo at every code and the short-record comparison at every corner.
