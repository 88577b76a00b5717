# Cost of the THD transients and the planted faults

Review finding G1 asks that CI's whole run stay within 130 core-minutes of CPU before the macro and the
locator are added. It was about 250. Two parts of that cost are covered here. The first is the THD
transients: the thd bench at the four locked corners and at the seven crossings, mc's 20 samples at ss_hot,
and vi_cell at three corners. The second is the planted faults. Every limit, corner and sample of the
specification's rows is unchanged. Unless a line says otherwise, every figure below is from the extracted
core, and every CPU time is the user and system time of one ngspice process, measured with /usr/bin/time on
the 8-core machine while other runs were sharing it. Expect about 10% spread between repeats.

## THD transients

Before this change, every THD bench ran `tran 0.1n 704n 0 0.1n`: three periods of the 15.625 MHz tone
(64 ns each) to settle, then eight periods that measure.thd_dbc resampled to 64 points a period (512
points) and took harmonics 2 to 9 of. The options were gear, reltol=1e-4, and ngspice 45's default
solver. A run with `.option klu` during the review gave 137 s against 140 s, so the matrix solver is not
where the time goes; the PSP103 evaluations at each time point are. The solver was left unchanged then.
Once every cell was drawn and extracted, the matrix filled in and KLU became worth it (design note "Fingers
merged in the simulated extraction", section "Solver once every cell is drawn").

### Step

The thd bench's own netlist at tt and ss_hot was rerun at other steps, with the maximum step equal to the
step, over the full 704 ns. The reference is 0.05 ns with reltol tightened to 1e-5. THD is taken over one
period after the three of settling (period 4; the window is discussed below):

| Step | tt THD | tt CPU | ss_hot THD | ss_hot CPU | HD3, HD5, HD7 against the reference, both corners |
|---|---|---|---|---|---|
| 0.05 ns, reltol 1e-5 | -44.7806 dBc | 319 s | -41.4199 dBc | 319 s | reference |
| 0.05 ns | -44.7806 | 278 s | -41.4206 | 280 s | within 0.01 dB |
| 0.1 ns (before) | -44.7808 | 157 s | -41.4209 | 158 s | within 0.01 dB |
| 0.2 ns | -44.7806 | 86 s | -41.4223 | 87 s | HD3 0.01, HD5 0.02, HD7 0.04 dB |
| 0.25 ns | -44.7744 | 71 s | -41.4179 | 69 s | HD3 0.01, HD5 0.01, HD7 0.04 dB |
| 0.4 ns | -44.7791 | 48 s | -41.4271 | 47 s | HD3 0.03, HD5 0.07, HD7 0.20 dB |
| 0.5 ns | -44.7798 | 39 s | -41.4204 | 39 s | HD3 0.04, HD5 0.10, HD7 0.29 dB |

Tightening reltol and halving the step from 0.1 ns move THD by 0.0010 dB at most, so that is the figure's
own numerical noise. At 0.2 ns THD stays within 0.0024 dB of the reference, and each printed harmonic within
0.04 dB. Coarser steps move the harmonics more. At 0.4 and 0.5 ns HD3 rises while HD5 and HD7 fall, so the
THD figures there land close to the reference only because those errors cancel. They are not used. 0.25 ns
misses by 0.006 dB at tt.

### Window

The 0.1 ns records of the old benches give THD over each single period after start (0.1 ns, 704 ns):

| Bench, corner | period 2 | period 3 | period 4 | periods 4 to 11 (before) |
|---|---|---|---|---|
| thd tt | -44.7782 | -44.7809 | -44.7808 | -44.7808 |
| thd ss_cold | -43.7107 | -43.7123 | -43.7123 | -43.7123 |
| thd ss_hot | -41.4213 | -41.4209 | -41.4209 | -41.4209 |
| thd ff_cold | -42.2697 | -42.2719 | -42.2719 | -42.2719 |
| thd ss_0c_3v6_wcs | -42.8048 | -42.8071 | -42.8071 | -42.8071 |
| thd sf_0c_3v6_wcs | -40.9894 | -40.9911 | -40.9910 | -40.9910 |
| thd fs_0c_3v6_wcs | -42.1556 | -42.1581 | -42.1580 | -42.1580 |
| thd ff_0c_3v6_wcs | -40.2105 | -40.2111 | -40.2111 | -40.2111 |
| thd ff_0c_3v0_wcs | -42.4634 | -42.4660 | -42.4660 | -42.4660 |
| thd ff_85c_3v6_wcs | -45.9067 | -45.9072 | -45.9072 | -45.9072 |
| thd ss_85c_3v0_bcs | -42.4871 | -42.4859 | -42.4859 | -42.4859 |
| vi_cell tt | -46.2595 | -46.2577 | -46.2577 | -46.2577 |
| vi_cell ss_hot | -41.9180 | -41.9172 | -41.9172 | -41.9172 |
| vi_cell ff_cold | -48.1402 | -48.1380 | -48.1381 | -48.1381 |

The circuit has settled to 0.0001 dB by the third period at every corner. With no noise source in the
transient, each later period repeats the one before, so averaging eight periods adds nothing. In the 8-period
FFT, every bin between harmonics is at -147 dBc or lower. The benches keep the three periods of settling and
measure one period: `tran 0.2n 256n 0 0.2n`, with PERIODS = 1 in the posts. That is a 64-point FFT, and
harmonic 9 stays under its Nyquist bin of 32. measure.thd_dbc keeps its default of eight periods, because
litvane/fit.py's transistor THD uses that default on its own 704 ns record. The posts pass periods=PERIODS
to every call. tests/test_thd_benches.py checks that each deck runs 3 + PERIODS periods at 0.2 ns or
finer, and tests/test_measure.py checks a known one-period answer, which also catches a factor of 2 or a
swapped sign.

vi_cell stays at 0.1 ns with the same window (`tran 0.1n 256n 0 0.1n`). At 0.2 ns its drain-current THD
moved by 0.004 to 0.008 dB (tt -46.262, ss_hot -41.920, ff_cold -48.145), against 0.0008 to 0.0012 dB
between 0.1 and 0.05 ns (reference at 0.05 ns: -46.2568, -41.9164, -48.1369). The extra saving would have
been 18 s of CPU a run. ds_thd (datasheet only, not CI) uses the thd bench's post, so it moved to the same
window at 0.1 ns, because its amplitude sweep reaches clipping where 0.2 ns was not checked. Its six
amplitudes at ss_hot give the same figures to 0.001 dB (-56.072 at 0.5 Vpp to -37.688 at 2.5 Vpp) in 392 s
of CPU against 910 s.

### Both ways

Each bench was run through `signoff sim` before (0.1 ns, 704 ns, eight periods) and after:

| Bench | Corner | THD before | THD after | CPU before | CPU after |
|---|---|---|---|---|---|
| thd | tt | -44.781 | -44.781 | 155 s | 33 s |
| thd | ss_cold | -43.712 | -43.714 | 154 s | 33 s |
| thd | ss_hot | -41.421 | -41.422 | 149 s | 34 s |
| thd | ff_cold | -42.272 | -42.271 | 151 s | 35 s |
| thd (crossed) | ss_0c_3v6_wcs | -42.807 | -42.808 | 162 s | 36 s |
| thd (crossed) | sf_0c_3v6_wcs | -40.991 | -40.991 | 160 s | 35 s |
| thd (crossed) | fs_0c_3v6_wcs | -42.158 | -42.158 | 161 s | 34 s |
| thd (crossed) | ff_0c_3v6_wcs | -40.211 | -40.211 | 180 s | 54 s |
| thd (crossed) | ff_0c_3v0_wcs | -42.466 | -42.466 | 160 s | 36 s |
| thd (crossed) | ff_85c_3v6_wcs | -45.907 | -45.904 | 158 s | 35 s |
| thd (crossed) | ss_85c_3v0_bcs | -42.486 | -42.487 | 153 s | 36 s |
| vi_cell | tt | -46.258 | -46.258 | 81 s | 36 s |
| vi_cell | ss_hot | -41.917 | -41.917 | 86 s | 38 s |
| vi_cell | ff_cold | -48.138 | -48.138 | 84 s | 37 s |

For the thd bench, HD3 moved by at most 0.01 dB, HD5 and HD7 by at most 0.05 dB, and vin_pp and vout_pp by
at most 0.0001 V.

mc at ss_hot, three samples (`signoff sim signoff/litvane.toml mc --corner ss_hot --samples 3`), before and
after. The steps come from AC runs, which did not change:

| Sample | steps -6/0, 0/+6, +6/+12 dB (both ways) | THD before | THD after | meets | CPU before | CPU after |
|---|---|---|---|---|---|---|
| 1 | 6.0425, 6.0643, 6.1028 | -40.976 | -40.977 | 1, 1 | 169 s | 59 s |
| 2 | 5.9931, 6.0555, 6.0846 | -41.565 | -41.566 | 1, 1 | 162 s | 47 s |
| 3 | 6.0214, 6.0384, 6.0935 | -41.572 | -41.570 | 1, 1 | 159 s | 47 s |

### Numerical floor against the rows

At a 0.2 ns step with one measured period, THD is within 0.0024 dB of the 0.05 ns, reltol 1e-5 reference
at tt and ss_hot. It is within 0.003 dB of the old figure at every one of the eleven corners and the three mc
samples. A THD error of 0.003 dB at -41.4 dBc is what an added, uncorrelated distortion term near -73 dBc
would cause. The spectrum's own floor, the bins between harmonics, is at -147 dBc. The even harmonics
(-86 to -92 dBc) are the drawn layout's asymmetry, not numerical: they do not move with the step.

The rows are at -38 dBc (THD), -38 dBc (crossed THD), -41 dBc (vi_thd) and -45 dBc (the stretch). The
figures closest to them are -41.422 dBc at ss_hot (3.4 dB inside), -40.211 dBc at ff_0c_3v6_wcs (2.2 dB),
vi_cell -41.917 dBc at ss_hot (0.92 dB), mc's worst sample -40.977 dBc (3.0 dB), and tt's -44.781 dBc
(0.22 dB short of the stretch). The numerical error is under 1/70 of the smallest of these distances, so it
cannot change a verdict.

### CPU in CI

| Runs | Before | After |
|---|---|---|
| thd, 4 locked corners | 609 s | 135 s |
| thd, 7 crossings | 1134 s | 265 s |
| vi_cell, 3 corners | 250 s | 111 s |
| mc, 20 samples at ss_hot (3 measured, times 20/3) | 3260 s | 1020 s |
| all | 87.6 core-minutes | 25.5 core-minutes |

In the clean spec check of a full `--only faults` run (below), on a machine loaded by other runs, the thd
bench's four runs took 135 s and mc's 20 samples 1254 s.

litvane/fit.py still runs the transistors' THD for model_thd_agreement at 0.1 ns over 704 ns (about 155 s at
tt). That file belongs to the model bench's own work, and the same step and window would serve it.

## Planted faults

A fault reruns its row at every corner and sample of that row. load_latch was aimed at the locked
load_no_latch row: 80 runs (4 corners, 20 samples), every one of which fails by 1444 to 2276 mV against
1 mV. One faulted load_dc run costs about 20 s at tt, so the fault cost about 80 x 20 s, or 27 core-minutes.
short_attenuator_unit was aimed at model_step_6_12, so it reran the model bench at all four corners. In the
faulted copy, the model bench at tt costs 673 s: 237 s for the fit's runs, 155 s for the transistors' THD,
and 280 s for the short PAM-5 record, which runs at tt only. The other corners cost about 390 s each
(estimated from tt's parts; not measured here).

Each fault now has a project row of its own at tt with no samples, on the same figure:

| Fault | Row | Figure with the fault, tt | Limit | Faulted runs | CPU of the fault |
|---|---|---|---|---|---|
| load_latch | load_no_latch_fault | load_dc.hysteresis_mv 1808.5 mV (clean 0.06 mV) | at most 1 mV | 1 (was 80) | 20 s (was about 1600 s) |
| short_attenuator_unit | model_step_6_12_fault | model.step_6_12_db 4.90 dB | 5.7 to 6.3 dB | 1 (was 4) | 586 to 673 s in two runs (was about 1850 s) |

The model row stays on a model figure, as the specification asks that one circuit fault move a figure of
the model. The locked load_no_latch row and model_step_6_12 keep all their corners and samples. In the main
run, the new rows add one nominal load_dc run at tt (about 18 s); the model bench already runs at tt. The
faults now cost 10 to 11.5 core-minutes (two runs) against about 57. That drops to about 4.3 once the model bench's
transistor THD and PAM-5 record move to benches of their own (G1).

`signoff run signoff/litvane.toml --only faults` first runs the whole spec check on the clean project. The
clean items are taken from the same run only when spec has run too. So that command costs a full spec run.
In `make check` the faults reuse the spec check's results, and only the faulted reruns count. One such run
caught both faults (load_latch at 1808.525 mV, short_attenuator_unit at 4.9017 dB). It took 3549 s of wall
time and 10767 s of CPU. Of that CPU, 607 s was the faulted reruns: 21 s for load_latch and 586 s for
short_attenuator_unit. ngspice's CPU in the clean spec check, by bench: function 3969 s (4 runs), model 1633 s,
load_dc 1271 s (81 runs), mc 1254 s (20), code_change 1130 s (4), startup 337 s, thd 135 s, gain 132 s,
power 87 s, powerdown 60 s, noise 24 s and ac 17 s.

## load_dc (not changed)

load_dc runs two DC sweeps of 301 points each (2 uA a point of the source, 4 uA of differential current).
At the four corners, nominal, one run takes 15.4 s (ss_cold), 18.0 s (tt), 18.6 s (ss_hot) and 17.9 s
(ff_cold). The 80 runs of load_no_latch therefore cost about 1400 s, or 23 core-minutes. CPU is not
proportional to the number of points, because larger steps take more Newton iterations a point:

| Source step | Points a pass | CPU tt | CPU ss_hot | Gap tt | Gap ss_hot | Gap with load_latch, tt | CPU with load_latch |
|---|---|---|---|---|---|---|---|
| 1 uA | 601 | 25.3 s | 26.6 s | 0.0146 mV | 0.0176 mV | | |
| 2 uA (now) | 301 | 17.5 s | 17.4 s | 0.0589 mV | 0.0696 mV | 1808.52 mV | 19.7 s |
| 5 uA | 121 | 12.7 s | 12.3 s | 0.0795 mV | 0.0154 mV | 1808.53 mV | 30.4 s |
| 10 uA | 61 | 10.7 s | 11.8 s | 0.0106 mV | 0.0052 mV | 1808.56 mV | 12.9 s |

Without a latch the gap is Newton's convergence residual, 0.005 to 0.08 mV at any step, far under the
1 mV row. The latch's gap is the same at every step. A proposal, not made: 5 uA a point saves about 5 s a
run, about 7 core-minutes over the 80 runs. Two things would change. The smallest hysteresis loop sure to
be seen would widen from 4 to 10 uA of differential current; the planted latch is hundreds of microamps
wide. And the post's transimpedance fit needs a half-width of 50 uA instead of 20 uA to keep 8 points:
-2.4345 against -2.4346 kOhm at tt. The design note "Apparent hysteresis from a fast DC sweep" does not tie
the 2 uA step to anything beyond a lag-free sweep.
