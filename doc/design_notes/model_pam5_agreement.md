# Model against the transistors on PAM-5

The model_pam5 bench fits the model at the corner, as the model bench does but without the offset copies,
and then runs the whole amplifier on the model's own PAM-5 stimulus: the measured record's first 438
symbols with echo, and the replica current that the model trained on its training record. Both outputs are
sampled at one ADC phase, the transistors' best over the three windows together, and each window of 140
symbols (from symbol 16, once the echoes and the far-end taps have their history) gets its own symbol fit.
The row model_pam5_agreement holds the worst window's |model - transistors| within 2 dB at tt. The bench
also prints the rms of the model-minus-transistor waveform over the windows, relative to the output's rms
(difference_db). Noise is left out of both, since devices are silent in transient.

The earlier comparison took the first 170 symbols with each side at its own best phase and gave 0.24 dB. The
model's best phase was then a one-sample spike 2.0 ns into the symbol, where the transistors are on their
output edge, so the figure depended on the window (0.24 dB there, 1.99 dB on the bench's second window,
symbols 156 to 295).

## Transient step

The transistors' output is read at the model's rate of 4 GHz, so a maximum step of 0.25 ns is what the
comparison can use. We checked it on the first 170 symbols at tt (extracted core), against the model bench's
run at 0.1 ns:

| Transient | CPU | Waveform difference from 0.1 ns | SNDR at 0.75 ns, symbols 43 to 167 |
|---|---|---|---|
| 0.1 ns, reltol 1e-4 (model bench, not timed alone) | about 260 s | | 38.32 dB |
| 0.25 ns, reltol 1e-4 | 225 s | -53.4 dB | 38.41 dB |
| 0.5 ns, reltol 1e-4 | 216 s | -52.9 dB | 38.40 dB |
| 0.25 ns, reltol 1e-3 | 126 s | -44.4 dB | 38.30 dB |

The 0.25 and 0.5 ns runs read the stimulus at its corners only, which is the same piecewise-linear waveform.
The step is set by the integration error, not by the maximum, so a coarser step saves little. A looser reltol
halves the time, but its -44 dB is as large as the model's own error after the fix below, so it is not used.
At about 1.3 s of CPU a symbol, three windows of 140 symbols keep the bench near 12 CPU-minutes.

## Why the model read high through the edges

On the new comparison (one phase, three windows) the first model gave 0.70 dB and a difference waveform
of -34.5 dB, -43 dB on the flat part of each symbol and -28 dB through the output edges. To find the block,
the split amplifier ran on the first 215 symbols of the training record, with its replica (tt, extracted
core, 0.25 ns), and the model was fed each block's recorded input:

| Model from | Output error | Worst phase of the symbol (every 0.5 ns) |
|---|---|---|
| the source | -33.2 dB | -27 dB |
| the attenuator's input | -33.3 dB | -27 dB |
| the summing stage's input | -44.6 dB | -39 dB |
| the followers' input | -53.1 dB | -46 dB |

So the error comes in at the attenuator's recorded output. Its large-signal transfer on this record
follows the ac fit within 0.5 dB up to 300 MHz, and the residual did not follow any function of the
attenuator's own input. It did follow the replica current: one term in d/dt i_rep took the attenuator's
residual from -34.8 to -38.6 dB (-41.5 dB with its second derivative), with a coefficient of 53 ps.

The ammeters of the split sit between the attenuator and the fold nodes, so the attenuator's output
capacitance and the output conductance of its pass units are on the attenuator's side. The replica current
enters at the fold nodes and shares itself with them, while the model passed all of it to the summing
stage. At the 0 dB code the attenuator takes 0.9% of the replica current at low frequency (the fold-node
voltage moves the split between pass and dump units, which the +12 dB code does not have) and delays the
rest through the edges. The DAC's edges are the sharpest in the record, so the model cancelled the echo
better than the transistors did.

## Attempts

All three were judged on one transistor run (model_pam5 bench at tt, extracted core, the first model's
stimulus, 555 symbols), over the bench's three windows of 140 symbols at the transistors' phase:

| Attempt | Worst window | Difference waveform | Worst 0.25 ns of the symbol |
|---|---|---|---|
| First model | 0.70 dB | -34.5 dB | -28.2 dB |
| 1. dynamic terms q fitted on the split's PAM-5 record instead of the 25 MHz tone, and slew terms (x'^3, x'^2 x, x' abs(x')) in the attenuator | 0.43 to 0.64 dB | -35.1 to -35.2 dB | -28.9 to -29.0 dB |
| 2. each filter refitted to its large-signal transfer on the split's PAM-5 record, up to 700 or 900 MHz | 0.48 to 0.79 dB | -29.9 to -34.6 dB | -23.8 to -28.4 dB |
| 3. the replica current through its own path into the fold nodes | 0.48 dB | -44.0 dB | -38.4 dB |

The third is kept. The ac run now drives the replica port at every code with the main source off, and
1 - i_at / i_rep (what the attenuator does not take) is fitted like the other filters. The model passes
i_rep through it before it joins the fold nodes, and Z_T carries its DC gain (2.456 kOhm became 2.434 kOhm at
tt). The extra ac runs add about 6 s of CPU a corner. The model's best phase is now the transistors' in
every window.

## Figures after the fix

The model_pam5 bench at tt (extracted core, the stimulus now trained on the new model) samples both at
6.75 ns, the transistors' best phase:

| Window (symbols) | Model | Transistors | Difference |
|---|---|---|---|
| 16 to 155 | 38.70 dB | 39.17 dB | 0.47 dB |
| 156 to 295 | 39.76 dB | 39.61 dB | 0.15 dB |
| 296 to 435 | 38.41 dB | 38.46 dB | 0.04 dB |

The row holds 0.47 dB against its 2 dB. The difference waveform is -44.0 dB, -55 dB on the flat part of the
symbol and -38 dB at its worst through the edges, and the model's SNDR against the ADC phase follows the
transistors' in every window.

The replica path also moves the model's own PAM-5 figure, which the model bench holds at every corner
(0 dB code, with the drawn offset, extracted core):

| Corner | Before | After | Z_T before / after |
|---|---|---|---|
| tt | 38.42 dB | 38.57 dB | 2.456 / 2.434 kOhm |
| ss_cold | 37.36 dB | 37.23 dB | 2.58 / 2.561 kOhm |
| ss_hot | 38.72 dB | 37.91 dB | 2.667 / 2.641 kOhm |
| ff_cold | 39.96 dB | 39.87 dB | 2.27 / 2.246 kOhm |

The "before" figures come from the model bench of the earlier build: at tt its run beside this one, at ss_hot
its command run by hand on the same header and netlist, at ss_cold and ff_cold the model table of the
overview's Model section, on the same drawing. The locked row (at least 34 dB) holds at every corner, with 3.2
dB to spare at ss_cold. The replica now reaches the fold nodes about 50 ps later than the model had it, while
the DAC's timing stays at 0.54 ns after the hybrid's, so the echo residual grows at ss_hot. The model's THD
against the transistors at tt is unchanged at 0.23 dB, since the THD record has no replica current.

## Cost

The transistors' THD now runs only at tt, where model_thd_agreement holds it, and the PAM-5 comparison is
its own bench at tt. CPU seconds of each part (extracted core, one thread):

| Part | Model bench, tt | Model bench, ss_hot | model_pam5, tt |
|---|---|---|---|
| DC split | 30.6 | 26.9 | 22.9 |
| ac split, noise and replica port | 36.1 | 37.7 | 35.7 |
| 25 MHz tone | 61.6 | 48.4 | 49.3 |
| offset copies | 114.2 | 140.2 | |
| transistor THD (0.1 ns, 704 ns) | 159.3 | | |
| transistors on PAM-5 (438 symbols, 0.25 ns) | | | 621.4 |
| Python and signoff | 10.0 | 9.1 | 9.8 |
| Whole bench | 411.8 | 262.3 | 739.1 |

The model bench took 220.3 s at ss_cold and 256.8 s at ff_cold. Before, it took 749.2 s at tt (with the THD
and the 170-symbol PAM-5 run) and 448.9 s at ss_hot (with the THD). Over the four corners the two benches now
take about 32 CPU-minutes, against about 35 before (ss_cold and ff_cold taken as ss_hot): the THD no longer
runs at every corner, while the comparison runs two and a half times as many symbols. The Python parts take
about 3 s of a bench: the fit 0.6 s, the two PAM-5 records 0.9 and 0.8 s, the comparison's stimulus 0.6 s, so
nothing there was worth cutting.
