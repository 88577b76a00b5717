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
