# Code change kicks the V/I drains

The code_change bench (tt, quarter-scale tone) shows make-before-break working: the turning-off gate stays
below 0.3 V for 21 ns (111 to 000) to 35 ns (001 to 011) after the complementary gate has turned on. Even so,
each V/I drain falls by about 1 V, to -0.05 V, when seven units change state at once (111 to 000 and back), and
the output glitches by 0.39 to 0.49 V for 32 to 40 ns. Between 001 and 011 the dip is 0.27 V and the glitch
0.14 to 0.2 V.

Over corners (code_change bench, schematic):

| Change | Corner | Overlap | Glitch | Recovery | Lowest V/I drain | Lowest gate line |
|---|---|---|---|---|---|---|
| 111 to 000 | tt | 21.7 ns | 389 mV | 39.7 ns | -0.06 V | -0.87 V |
| 111 to 000 | ss_hot | 38.8 ns | 517 mV | 61.9 ns | 0.12 V | -0.78 V |
| 111 to 000 | ff_cold | 12.9 ns | 249 mV | 23.8 ns | -0.25 V | -0.91 V |
| 001 to 011 | tt | 35.5 ns | 137 mV | 40.1 ns | 0.67 V | -0.41 V |

At ff_cold the switches' n-wells, which are tied to the V/I drains, are forward-biased against the
substrate by 0.25 V for about a nanosecond, and the gate lines' pull-down drains by about 0.9 V.

The cause is the fast turn-on edge. Seven units' gates fall from vdd to vss in under 1 ns, and their overlap
and channel capacitance to the V/I drain take more charge than the 1 mA V/I current can replace, so the drain
drops below the point where any switch conducts until the current has recharged it. The gate lines themselves
are pulled to about -0.87 V by the same coupling.

We tried weaker pull-downs with longer starve devices in a scratch copy of the attenuator (tt, 111 to 000):

| Pull-down L, starve L | Lowest V/I drain | Overlap |
|---|---|---|
| 0.45 um, 20 um (as built) | 0.00 V | 26 ns |
| 1.5 um, 40 um | 0.19 V | 76 ns |
| 3 um, 60 um | 0.29 V | 118 ns |

Slower edges only halve the dip, and the drain still falls below the switches' threshold, so the cell was
left as built. No specification row covers a code change. The open item stands in signoff/pending; a fix
would bound the charge per edge (for example by switching the units one at a time) rather than the slope.

## With 0.8 um switches

The switches were later made 0.8 um long and 30% wider to hold the +6 to +12 dB step (design note "Step error
from the switches' output conductance"), which adds gate charge to every edge. On the extracted core at tt
(code_change bench) a change from 111 to 000 now drops each V/I drain by 1.15 V, to -0.15 V, the output
glitches by 370 to 447 mV, and it recovers within 105 ns. Between 001 and 011 the drains dip by 0.33 V and the
glitch is 133 to 196 mV. The overlap is 32 ns (111 to 000) and 59 ns (001 to 011). The finding stays open.
