# Function bench run time

The function bench runs three transients a corner (far end alone, with echo, with echo and replica). Its
burst used to start at 1 us, so each run idled for most of its first microsecond, and the three took about a
quarter of CI's CPU time. Start-up settles 133 to 156 ns after enable at the four corners (startup bench,
extracted core), and in this bench enable rises at 21 ns.

The burst now starts at 0.3 us, about 120 ns after the slowest corner has settled, and the runs stop at
2.34 us instead of 3.04 us. The window still skips the first 300 ns of the burst and holds the same 217
symbols (0.6 to 2.335 us), because the residual is set by a few rare peaks and a shorter window would
measure a different figure. The records end at 2.348 us, which covers the runs and the 0.54 ns replica
delay, and the post script refuses a record or a run that does not.

The transient step went from 0.2 ns to 0.3 ns. We take the figure's own noise from a jackknife over eight
blocks of the window, about 0.48 dB at both corners, and shifting the resampling grid by half a sample
moves it by 0.005 dB or less. The coarser step moves the suppression by 0.002 dB at most:

| Run (function bench, extracted core) | Suppression | Peak replica, one pin | CPU (user + system) |
|---|---|---|---|
| tt, burst at 1 us, 3.04 us runs, 0.2 ns | 28.815 dB | 97.24 uA | 1181 s |
| tt, burst at 0.3 us, 2.34 us runs, 0.2 ns | 28.809 dB | 97.24 uA | 1158 s |
| tt, burst at 0.3 us, 2.34 us runs, 0.3 ns | 28.807 dB | 97.24 uA | 1050 s |
| ss_hot, burst at 0.3 us, 2.34 us runs, 0.2 ns | 28.443 dB | 85.06 uA | 1105 s |
| ss_hot, burst at 0.3 us, 2.34 us runs, 0.3 ns | 28.442 dB | 85.06 uA | 990 s |

CPU is from /usr/bin/time around `signoff sim` of the one bench at one corner, on a machine shared with
other runs (load 9 to 12 on 8 cores), so it is known to a few percent. The peak replica current of the
first run follows from its scale, since that deck did not print it.

Moving the burst left the figure within 0.006 dB and saved only 2% of the CPU at tt. The runs hold 18% fewer
time points (16.1k to 16.6k against 19.6k to 20.1k), so the idle microsecond was cheap and the burst's own
steps carry the cost. The 0.3 ns step saved another 9% (10% at ss_hot), so the bench now takes 1050 s at tt
against 1181 s. The steps are set by the solver's error control rather than by the cap: at tt they average
0.145 ns under the 0.2 ns cap and 0.166 ns under the 0.3 ns cap. ngspice also lowers trtol from 7 to 1 as
soon as the circuit holds an XSPICE device (the filesource records), which tightens that control. Feeding
the records through plain PWL sources would lift it, and is the next lever on this bench's time.

## Integration tolerance and a powered-down start

ngspice lowers the truncation-error tolerance (trtol) from its default of 7 to 1 whenever a deck holds an
XSPICE device, here the filesource records, and it overrides that with the variable xtrtol. The bench sets
xtrtol=7, which is what every bench without such a device runs with. With it the cap on the step could also
rise to 0.5 ns, since the error control now sets most steps. The same deck at tt, run by hand on the same
netlist:

| Run (function bench, tt, extracted core) | Suppression | Time points, far-end run | CPU |
|---|---|---|---|
| trtol 1, 0.3 ns cap | 28.807 dB | 14.1k | 1050 s |
| trtol 7, 0.3 ns cap | 29.068 dB | 9.2k | 525 s |
| trtol 7, 0.5 ns cap | 29.100 dB | 7.3k | 434 s |

The looser tolerance moves the figure by 0.26 dB, under its own noise of about 0.48 dB and far from the
20 dB row. We keep trtol 1 in the model's PAM-5 comparison, because there the figure is a difference of two
waveforms near -44 dB, and trtol 7 moves the transistors' waveform by -48 dB (model_pam5 deck at tt, 289 s
against 621 s of CPU).

The enable pin is now driven through 50 ohm and is low at the operating point, so every transient starts
from the powered-down state that the V/I drain and output holds define, and enable rises at 21 ns. Before,
the operating point was taken with enable high and the 20 ns low pulse did not power the amplifier down.
The ac runs that set the replica's scale keep enable high. With both changes (signoff sim, extracted core):
29.057 dB at tt, 28.672 dB at ss_hot and 29.024 dB at ff_cold (ff_cold at the 0.3 ns cap), 466 s of CPU a
corner at tt and ss_hot on a loaded machine. The operating point with enable low converges at ff_cold
without the convergence shunt.
