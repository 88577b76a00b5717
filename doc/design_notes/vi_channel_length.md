# V/I distortion at minimum-class channel length

The first V/I used Wi = 90 um at L = 0.5 um (Ws = Wi/7). At the 0 dB code with 2 Vpp in, its differential
output current alone gave -41 dBc at tt (HD3 -42.3, HD5 -48.3, HD7 -52.6 dBc), far from the -47 dBc that the
square-law estimate promises for the split pair. At 0.5 um the hv PMOS is velocity-limited at 0.5 V of
overdrive, so the triode devices MS1 and MS2 no longer cancel the input pair's third-order term, and fifth and
seventh orders stay high.

We swept Wi and L with Wi/Ws held at 7 (scratch runs of the V/I current in the whole amplifier, tt):

| Wi / L | THD of the V/I current |
|---|---|
| 90u / 0.5u | -41.0 dBc |
| 110u / 0.5u | -42.3 dBc |
| 150u / 0.7u | -44.3 dBc |
| 220u / 1u | -46.6 dBc |
| 300u / 1.5u | -48.0 dBc |

Fix: Wi = 220 um, L = 1 um, Ws = 31.4 um. Gm stays at 0.8 mS per side with the 1 mA tails, and the input
capacitance (about 1.1 pF per pin) is harmless behind 50 ohm. Longer channels gain little more and cost tail
headroom at 3.0 V.
