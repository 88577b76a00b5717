# Model distortion at speed

The first fit of the behavioural model took each block's polynomial from a DC sweep of the split amplifier
(each block's output current or voltage against its own input, read through zero-volt ammeters between the
blocks) and each block's poles from the ac run of the same split. At tt on the extracted core it gave
-54.8 dBc for the thd row's tone, against -43.9 dBc from the transistors in the same bench, so the model
missed by 10.9 dB against the 2 dB that the specification allows.

We then ran the transistor tone through the split and read the harmonics at every block boundary (tt,
extracted core, 2 Vpp at 15.625 MHz, 0 dB code):

| Boundary | HD3 at 15.625 MHz | HD3 of the DC transfer at the same swing |
|---|---|---|
| V/I current | -47.6 dBc | -45.0 dBc |
| Attenuator output | -42.7 dBc | -44.7 dBc |
| Common-gate output | -42.2 dBc | -44.1 dBc |
| Load nodes | -44.7 dBc | -61.1 dBc |
| Outputs | -44.5 dBc | -56.8 dBc |

At DC the load's expansion cancels most of the V/I's compression. At speed the attenuator adds about 5 dB of
third-order distortion that the DC sweep does not show, and the cancellation is lost. The V/I drains swing
with the switches' source voltage, which is a nonlinear function of the current, and the drain capacitance
(about 0.86 pF of switch gates, wiring and the n-well) takes a current in proportion to its rate of change.
That loss grows with frequency, so it needs a term that a static polynomial cannot give.

The fix gives each stage a second polynomial q(x) whose time derivative is added to p(x) ahead of the
stage's filter. q is fitted, per block, from a 25 MHz full-scale tone through the split at the 0 dB code,
with p and the poles held. The check is then made at the thd row's 15.625 MHz, so the fit and the check do
not share a record. The attenuator's q is scaled with its small-signal ratio at the other codes, and the
other blocks' q terms are used unchanged, since their inputs carry the same swing at full-scale output.

A second miss was in the poles. The load's own transfer (load-node voltage over common-gate current) peaks
by 1.1 dB near 100 MHz and falls at 82 degrees by 300 MHz, which two real poles follow with 17% error. A grid
of one zero with two real poles or a complex pair did better, but the common-gate stage's transfer dips by
1.6 dB between 100 and 250 MHz with little phase, and the whole chain then came out at 196 MHz against the ac
bench's 191 MHz at tt. Each stage's filter is now a ratio of polynomials fitted by weighted least squares
(Sanathanan and Koerner's iteration) up to 1.5 GHz. A higher order, up to three zeros and four poles, is
taken only where its poles are stable and it cuts the error by a fifth or more.

With both changes the model bench gives (model bench, extracted core):

| Corner | Model THD | Transistor THD | Difference |
|---|---|---|---|
| tt | -43.97 dBc | -43.88 dBc | 0.10 dB |
| ss_cold | -42.74 dBc | -42.68 dBc | 0.06 dB |
| ss_hot | -40.53 dBc | -40.76 dBc | 0.23 dB |
| ff_cold | -42.24 dBc | -41.60 dBc | 0.64 dB |

At tt the model's small-signal gains follow the gain bench within 0.03 dB. Its -3 dB bandwidth at +12 dB is
191.5, 190.2, 171.9 and 204.8 MHz at tt, ss_cold, ss_hot and ff_cold, against the ac bench's 191.2, 189.9,
171.6 and 204.4 MHz on the same extracted core.
