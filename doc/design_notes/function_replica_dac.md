# Replica DAC in the function bench

The function bench used to drive the replica port with an unclipped current source, scaled at each corner
by the measured main path over the replica transimpedance. A fault that raised the main gain or lowered
Z_T was then met with more replica current, past the port's range if need be, so the echo still cancelled
and the suppression row could not see it.

The bench now models the output of a current-steering DAC. Each pin's total current, the 150 uA DC of the
stimulus plus the signal, is held within 0 and 300 uA, the port's range. The limit is a softplus corner
1 uA wide, so ngspice sees a continuous slope, and the error is below 7 nA from 5 uA inside the limit. The
output impedance is that of the stimulus, 1 MOhm and 0.3 pF on each pin. 1 MOhm is the low end for
cascoded PMOS cells at 150 uA, and the 0.3 pF covers the steering switches' drains and the route to the
pin. The scale still follows the corner, as an LMS loop would, but a corner or fault that asks more than
the port can deliver now clips, and the clipped peaks stay in the residual.

The bench prints the largest signal current asked of one pin over the cancelling run, before the limit
(function.replica_peak_ua), and the project row function_replica_range holds it at 150 uA or less at every
corner.

| Run (function bench, extracted core, 0.3 ns step) | Peak asked, one pin | Echo suppression |
|---|---|---|
| tt | 97.2 uA | 28.81 dB |
| ss_hot | 85.1 uA | 28.44 dB |
| tt, DAC range cut to 225 uA a pin (75 uA of signal) | 97.2 uA | 27.96 dB |

The last run (`--at dac_full=225u`) stands for a fault that asks 1.3 times the current the port can give.
The clipped peaks raise the residual from 5.52 to 6.09 mV rms, and the suppression falls by 0.84 dB on the
same symbols. The echo record's peaks are rare, so a shortfall of this size costs less than a dB and would
still pass the 20 dB row. This is why the asked peak is held as a row of its own: a corner or fault that
asks more than 150 uA of one pin fails function_replica_range even where the suppression holds.
