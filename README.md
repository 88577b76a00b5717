# Litvane

Litvane is the receive-path variable-gain amplifier of a 1000BASE-T style copper PHY, on IHP SG13G2
(sg13_hv MOS, rppd, cap_cmim, one 3.0 to 3.6 V supply, 0 to 85 C). It takes the hybrid's 2 Vpp
differential output through external coupling capacitors, converts it to current in a linearized PMOS V/I,
scales it in a binary current-steering attenuator, subtracts the echo-replica current at the sources of an
NMOS common-gate stage, and turns the sum back into voltage in a diode load with partial cross-coupled
positive feedback. PMOS source followers drive the ADC (1 pF differential). Four gain codes give -6, 0, +6
and +12 dB at 150 MHz of bandwidth or more.

The load expands where the V/I compresses, so part of the V/I's distortion cancels. An rppd shunt of
8.9 kOhm between the load nodes (4.45 kOhm per side) carries more than half of the signal current. The pair's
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
| repp, repn | current input | replica DAC, 100 uA DC sourced into each pin plus up to 100 uA peak of signal |
| outp, outn | output | 2 Vpp differential full scale into 1 pF, common mode about vdd - 0.95 V |
| ibias | current input | 50 uA sunk into the pin |
| en | input | high turns the bias on; the input common mode stays on when low |
| g0, g1, g2 | input | gain code: 000 -6 dB, 001 0 dB, 011 +6 dB, 111 +12 dB |

## Results

The rows below come from `signoff run signoff/litvane.toml` over the four locked corners: tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, 0 C), with wcs or bcs passives at the slow and
fast corners. The V/I, attenuator, summing stage and load are simulated from their extracted layout
(capacitance only), and the bias, line drivers and followers from their schematics with estimated wire loads.
signoff labels such a mixed netlist "schematic" in its table. The noise row is a .noise analysis on the same
netlist. The worst corner is named, and the range covers all four.

| Row | Limit | Worst | Range over corners | Source |
|---|---|---|---|---|
| 0 dB code gain | -2.5 to +2.5 dB | +0.54 dB (ss_cold) | -0.46 to +0.54 dB | gain bench, extracted core |
| Step -6 to 0 dB | 5.7 to 6.3 dB | 6.025 dB | 6.024 to 6.025 dB | gain bench, extracted core |
| Step 0 to +6 dB | 5.7 to 6.3 dB | 6.038 dB (ss_hot) | 6.032 to 6.038 dB | gain bench, extracted core |
| Step +6 to +12 dB | 5.7 to 6.3 dB | 6.089 dB (ss_hot) | 6.068 to 6.089 dB | gain bench, extracted core |
| Bandwidth at +12 dB | at least 150 MHz | 172 MHz (ss_hot) | 172 to 204 MHz | ac bench, extracted core |
| THD, 2 Vpp, 15.625 MHz, 0 dB | at most -38 dBc | -40.8 dBc (ss_hot) | -43.9 to -40.8 dBc | thd bench, extracted core |
| Input noise at 10 MHz, +12 dB | at most 25 nV/rtHz | 16.0 (ss_hot) | 12.4 to 16.0 | noise bench (.noise), extracted core |
| Mismatch yield, ss_hot, 20 samples | at least 19 of 20 | 20 of 20 | | mc bench, extracted core |
| Supply power, tt, worst code | at most 15 mW | 13.7 mW | | power bench (transient), extracted core |
| Echo suppression, whole amplifier | at least 20 dB | 27.9 dB (ss_cold) | 27.9 to 29.2 dB | function bench, extracted core |
| Load DC sweep gap, 20 samples each corner | at most 1 mV | 0.14 mV | 0.02 to 0.14 mV | load_dc bench (two DC sweeps), extracted core |
| Enable to settled (1%) | at most 2000 ns | 153 ns (ss_hot) | 130 to 153 ns | startup bench, extracted core |
| PAM-5 SNDR, 0 dB code | at least 34 dB | 37.3 dB (ss_cold) | 37.3 to 40.4 dB | model bench, model fitted on the extracted core |
| Model THD against transistors, tt | within 2 dB | 0.10 dB | 0.06 to 0.64 dB at the four corners | model bench, model and extracted core |
| THD, stretch row | at most -45 dBc | -40.8 dBc (ss_hot), missed | -43.9 to -40.8 dBc | thd bench, extracted core; gates nothing |
| Bandwidth at +12 dB, stretch row | at least 250 MHz | 172 MHz (ss_hot), missed | 172 to 204 MHz | ac bench, extracted core; gates nothing |

The supply power row holds at typical only, as the specification writes it; at ff_cold the amplifier draws
15.13 mW. doc/datasheet.md (written by `make datasheet`) gives the curves behind these rows, all eight gain
codes, the noise contributors, supply rejection, the replica port, power-down, start-up and the code-change
glitch.

The stretch rows are missed: THD reaches -43.9 dBc at tt but -40.8 dBc at ss_hot (stretch -45 dBc), and the
bandwidth is 172 MHz at ss_hot (stretch 250 MHz). Three attempts at each are recorded in the design note "THD
and bandwidth stretch rows". The best reach -43.4 dBc worst case, and 251.9 MHz at the cost of the crossed THD
and step rows, both on the schematic. None was kept. Both rows are limited at the V/I drains.

Two planted faults are in circuits. load_latch (cross pair widened to alpha 2.4 in schematic and layout) is
caught by the load DC sweep row. short_attenuator_unit (one +12 dB unit's pass drain on the wrong fold node,
in schematic and layout alike, so LVS still matches) is caught by the model's +6 to +12 dB step, which falls to
4.90 dB at tt.

### Corner crossings

Every crossing of ss, sf, fs and ff with 0 and 85 C, 3.0 and 3.6 V, and wcs and bcs passives (32 in all) was
run once on the schematic with the gain, margins, THD, noise and ac benches (`make crossings`, recorded in
doc/results). Every row is met at every crossing. Seven crossings became corners of
signoff/litvane_crossed.toml, which holds the gain, step, THD and bandwidth rows at the specification's limits
on the extracted core, with eight fixed-seed mismatch samples on the steps at ff, 85 C, 3.6 V, wcs:

| Crossing | Why it is kept | Figures there (`signoff run signoff/litvane_crossed.toml`, extracted core) |
|---|---|---|
| ff, 85 C, 3.6 V, wcs | switches closest to triode | step +6 to +12 dB 6.154 dB, 6.139 to 6.176 dB over 8 samples; 176 MHz |
| ff, 0 C, 3.6 V, wcs | follower sources leave saturation at the +12 dB peak; highest gain | 0 dB gain +1.07 dB; THD -39.4 dBc |
| sf, ss and fs, 0 C, 3.6 V, wcs | follower sources leave saturation at the +12 dB peak | THD -40.2 to -42.2 dBc |
| ff, 0 C, 3.0 V, wcs | load cross pair at its saturation edge at the +12 dB peak | THD -41.5 dBc |
| ss, 85 C, 3.0 V, bcs | fold sinks closest to triode (7.7 mV); lowest gain | 0 dB gain -1.84 dB; THD -41.7 dBc |

At 0 C, 3.6 V with wcs passives the output at +12 dB full scale is up to 1.1 dB over full scale, and the
follower sources leave saturation at its high peak (-66 mV at ff). No row is taken there, and it stands in
signoff/pending as a design finding.

With the replica port left open, the 0 dB gain falls by 0.37 dB at tt (gain bench with `--at replica_dc=0`,
extracted core), because the common-gate stage then carries the 100 uA per side that the DAC would source
(design note "Replica port left open").

## Model

litvane/model.py is a behavioural model of the amplifier at one corner, and litvane/fit.py fits it from block
runs. The fit splits the top cell with zero-volt ammeters between the V/I, the attenuator, the common-gate
stage and the load, and reads each block's output against its own input. Each stage is

```
y = H(f) * ( p(x) + d/dt q(x) )
```

with p from a DC sweep at each gain code (odd and even terms to the ninth order for the V/I, the load and the
followers), H from the ac run of the same split (a ratio of polynomials with up to four stable poles), and q from a
25 MHz full-scale tone at the 0 dB code. The q terms carry the distortion that grows with frequency, mostly
the attenuator's at the V/I drains (design note "Model distortion at speed"). The replica current joins at
the fold nodes, so Z_T is the product of the common-gate, load and follower slopes and
out = A in - Z_T (i_repp - i_repn). Input-referred noise comes from .noise at each code, and the output offset
from eight mismatch copies of the amplifier at each of the 0 dB and +12 dB codes, untrimmed.

In signoff it is one command bench, model, which runs these blocks through the corner's header and netlist
(the drawn cells extracted), then the whole amplifier at the thd row's conditions, and prints the model's THD
against it. `make model MODEL_CORNER=ss_hot` runs it alone and keeps build/model/ss_hot.json.

| Figure (model bench) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain, -6 / 0 / +6 / +12 dB codes | -6.05 / -0.03 / 6.00 / 12.08 | -5.51 / 0.51 / 6.55 / 12.63 | -6.48 / -0.45 / 5.56 / 11.65 | -6.02 / 0.00 / 6.08 / 12.18 |
| Z_T, replica port | 2.46 kOhm | 2.59 kOhm | 2.68 kOhm | 2.28 kOhm |
| THD, model / transistors | -43.97 / -43.88 dBc | -42.74 / -42.68 dBc | -40.53 / -40.76 dBc | -42.24 / -41.60 dBc |
| Output offset sigma, 0 dB / +12 dB | 8.9 / 15.0 mV | 8.8 / 14.9 mV | 9.0 / 15.1 mV | 9.0 / 15.0 mV |
| -3 dB bandwidth at +12 dB | 191.5 MHz | 190.2 MHz | 171.9 MHz | 204.8 MHz |
| PAM-5 SNDR, 0 dB code | 38.8 dB | 37.3 dB | 38.8 dB | 40.4 dB |

The offset sigma comes from eight samples at each code, so it is known to about 25%.

The PAM-5 record (litvane/pam5.py) runs 125 MBd symbols with 75%/25% partial response, 0.22 V a level at the
hybrid, and four echoes of the own transmit stream, which together reach 1.7 Vpp on the measured record. The replica is a
four-tap filter at the echo delays with 10-bit coefficients, trained by least squares on one seeded record at
the corner, quantized, and held over a second record. Its current goes into the model's replica port, with
200 uA differential full scale and 1 ns edges. The ADC samples once a symbol, and the SNDR counts everything
that is not linear in the far-end symbols: distortion, the model's noise and the echo residual. The symbol
records are in tests/cases. `make pam5` records SNDR against gain code, echo level and coefficient bits in
doc/results (pam5_CORNER). With every corner's model, six or seven coefficient bits hold 34 dB.

The replica port's range is what limits the echo. The record's echoes peak at 0.48 V at the hybrid, for
which the trained replica asks 167 to 207 uA at its peak against the port's 200 uA (100 uA of signal a pin).
At ff_cold the DAC clips on 3 of the 2048 measured symbols and SNDR is still 40.4 dB, but at 1.5 times the
echo level it clips on 159 symbols and SNDR falls to 22.1 dB (tt).

## Drawn core

layout/core.py draws the four core cells with gdstk, into build/gds. One function draws a thick-oxide finger
row with its contacts, and each cell places and straps its devices by hand: the V/I's sn well in two halves
either side of the sp well, so that each pair is common-centroid; the attenuator's units in the order g2 g1
g2 f g0 g2 g1 g2 in two mirrored rows, one n-well per side on its V/I drain, with each dump half centred on
its pass device; the common-gate pair interdigitated ABBA in a ptap ring; the load's diode and cross pairs
ABBA in one n-well, with the shunt as one straight rppd body. Each cell has its own configuration
(signoff/litvane_vi.toml and so on) with DRC, LVS, extraction and one row of its own, all at SIGNOFF PASS.

Sizes and areas are the drawn cells' bounding boxes; the rows come from `signoff run` of each cell's own
configuration, on its extracted netlist.

| Cell | Size | Area | Own row (tt, ss_hot, ff_cold, extracted) |
|---|---|---|---|
| litvane_vi | 53.9 x 46.6 um | 2512 um2 | THD of the V/I current alone, -44.3, -41.3 and -44.0 dBc (limit -41 dBc) |
| litvane_atten | 157.6 x 27.0 um | 4252 um2 | three steps with the fold nodes behind 270 ohm, 6.02 to 6.09 dB (limit 5.7 to 6.3 dB) |
| litvane_sum | 20.8 x 13.5 um | 281 um2 | fold-node input resistance, 237 to 291 ohm (limit 400 ohm) |
| litvane_load | 37.7 x 21.6 um | 815 um2 | DC sweep gap of the load alone, under 0.04 mV (limit 1 mV) |
| Core | | 7860 um2 | |

The extraction holds no n-well junction, so the top cell keeps an estimate for each well on a signal node,
from the drawn area and perimeter at the kit's junction figures (172 fF on each V/I drain, 113 fF on sn and
70 fF on sp). doc/layout_core.png shows the four cells at one scale (generated by layout/plot.py). A planted
layout slip (one unit's dump gates strapped to its pass line) is caught by the attenuator's LVS.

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
the core and runs every configuration. On 8 cores the whole of it took 18 min 6 s on a clean clone with an
empty HOME. The locked configuration's spec check took 751 s, most of it the function bench (about 500 s a
corner, its three 3 us transients) beside the model bench (about 135 s a corner), and its two planted faults
204 s, most of it the short attenuator unit's model runs at four corners. The crossed configuration took 75 s
and each drawn cell's configuration under 15 s. Corners and samples run side by side, one ngspice thread each,
and the THD window is eight periods after three of settling.

Longer runs are make targets whose results are kept in doc/results, failures included: `make mc-lowv N=200`
(200 mismatch samples at ss_hot on the extracted core, all 200 met the step and THD rows, about 17 minutes),
`make crossings` (all 32 crossings on the schematic, about 12 minutes), `make margins` (saturation margins of
every device at full swing, schematic, under 2 minutes) and `make pam5` (the model bench at one corner, then
the PAM-5 sweeps, about 3 minutes). `make datasheet` takes about 12 minutes.
