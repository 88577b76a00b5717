# Litvane

Litvane is the receive-path variable-gain amplifier of a 1000BASE-T style copper PHY, on IHP SG13G2
(sg13_hv MOS, rppd, cap_cmim, one 3.0 to 3.6 V supply, 0 to 85 C). It takes the hybrid's 2 Vpp
differential output through external coupling capacitors, converts it to current in a linearized PMOS V/I,
scales it in a binary current-steering attenuator, subtracts the echo-replica current at the sources of an
NMOS common-gate stage, and turns the sum back into voltage in a diode load with partial cross-coupled
positive feedback. PMOS source followers drive the ADC (1 pF differential). Four gain codes give -6, 0, +6
and +12 dB at 150 MHz of bandwidth or more.

The load expands where the V/I compresses, so part of the V/I's distortion cancels. An rppd shunt of
10.5 kOhm between the load nodes (5.25 kOhm per side) carries about half of the signal current. The pair's
share, about 5.5 kOhm per side, is estimated from the 2.6 kOhm transimpedance that load_dc measures at tt.
The cross pair's ratio (alpha = 0.6) and the shunt were set together on the load_thd sweep.

```
             litvane_bias: reference mirror, enable, V/I tails, fold sinks, v_cg, follower bias, input common mode
                  |               |                    |               |
 inp ---+--> litvane_vi ----> litvane_atten ----> fp,fn ---> litvane_sum ---> lp,ln ---> litvane_sf ---> outp
 inn ---+    (PMOS split      (PMOS pass and      fold       (NMOS common    litvane_load   (PMOS followers,   outn
  (coupled     pair, MS in      dump units,        nodes      gate pair)      (PMOS diodes,  bulk to source)     |
   outside)    parallel,        gates to vss        ^                          cross pair,                     1 pF
               Ws = Wi/7)       or vdd)        repn, repp                       rppd shunt)
```

The replica pins are the fold nodes themselves, crossed: repp drives the n-side fold node, so a current into
repp lowers outp - outn and out_d = A(code) in_d - Z_T (i_repp - i_repn).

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

All figures below are from the schematic (estimated wire loads, no layout yet), made by `signoff run
signoff/litvane.toml` over the four locked corners: tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot
(3.0 V, 85 C) and ff_cold (3.6 V, 0 C), with wcs or bcs passives at the slow and fast corners. The worst
corner is named; the range covers all four.

| Row | Limit | Worst | Range over corners | Source |
|---|---|---|---|---|
| 0 dB code gain | -2.5 to +2.5 dB | +1.09 dB (ss_cold) | +0.06 to +1.09 dB | gain bench, schematic |
| Step -6 to 0 dB | 5.7 to 6.3 dB | 6.03 dB | 6.03 to 6.03 dB | gain bench, schematic |
| Step 0 to +6 dB | 5.7 to 6.3 dB | 6.06 dB | 6.05 to 6.06 dB | gain bench, schematic |
| Step +6 to +12 dB | 5.7 to 6.3 dB | 6.19 dB (ff_cold) | 6.14 to 6.19 dB | gain bench, schematic |
| Bandwidth at +12 dB | at least 150 MHz | 177 MHz (ss_hot) | 177 to 211 MHz | ac bench, schematic |
| THD, 2 Vpp, 15.625 MHz, 0 dB | at most -38 dBc | -41.3 dBc (ss_hot) | -45.6 to -41.3 dBc | thd bench, schematic |
| Input noise at 10 MHz, +12 dB | at most 25 nV/rtHz | 15.7 (ss_hot) | 12.3 to 15.7 | noise bench (.noise), schematic |
| Mismatch yield, ss_hot, 20 samples | at least 19 of 20 | 20 of 20 | | mc bench, schematic |
| Supply power, tt, worst code | at most 15 mW | 13.8 mW | | power bench (transient), schematic |
| Echo suppression, whole amplifier | at least 20 dB | 29.3 dB (ss_cold) | 29.3 to 31.3 dB | function bench, schematic |
| Load DC sweep gap, 20 samples each corner | at most 1 mV | 0.50 mV | 0.38 to 0.50 mV | load_dc bench, schematic |
| Enable to settled (1%) | at most 2000 ns | 139 ns (ss_hot) | 118 to 139 ns | startup bench, schematic |
| PAM-5 SNDR, model | at least 34 dB | not measured | | model not built yet |
| Model THD against transistors | within 2 dB | not measured | | model not built yet |

The stretch rows are missed: THD reaches -45.6 dBc at tt but -41.3 dBc at ss_hot (stretch -45 dBc), and the
bandwidth is 177 MHz at ss_hot (stretch 250 MHz). At fast transistors and 85 C, outside the locked corners,
signoff/litvane_ffhot.toml holds the gain steps and THD to the same limits at 3.0 and 3.6 V.

With the replica port left open, the 0 dB gain falls by 0.39 dB at tt, because the common-gate stage then
carries the 100 uA per side that the DAC would source (design note "Replica port left open").

## Use

Two commands do all the set-up and work on a fresh machine of this kind (IHP SG13G2 in $PDK_ROOT, ngspice 45):

```
make sim      # the whole amplifier at typical: every bench at tt, figures printed
make check    # the tests: pytest, then signoff run on every configuration in signoff/, then the open items
```

`make check` needs `signoff`, the project's sign-off tool, installed on the machine. It judges every row of
the specification over the corners and mismatch samples. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make check` prints.
Other targets: `make corners`, `make mc` (for example `make mc CORNER=ss VDD=3.0 TEMP=85`), `make mc-lowv N=200`,
`make design` (the design benches at tt) and `make margins` (saturation margins at the slow corners).
`make layout`, `make model`, `make pam5` and `make datasheet` stop with a message: those parts are not built
yet.

## Run time

CI runs `.ci/run` on a fresh clone: it installs make and the Python packages, then `make check`. On 8 cores
the whole of it took 6 min 25 s on a clean clone, of which the locked configuration's spec check was 354 s
(the function bench at four corners and the 80 load_dc runs are most of it) and the fast-hot configuration's
18 s. Corners and samples run side by side, one ngspice thread each, and the THD window is eight periods
after three of settling. Longer runs are make targets whose results are kept in doc/results:
`make mc-lowv N=200` (200 mismatch samples at ss_hot, all 200 met the step and THD rows, about 13 minutes)
and `make margins` (saturation margins of every device at full swing at ss_cold, ss_hot and ff, 85 C).
