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
by 1.1 dB near 100 MHz and falls at 82 degrees by 300 MHz, which two real poles follow with 17% error. Each
stage now takes either two real poles or a complex pair, with one zero, whichever fits better up to 1.5 GHz.

With both changes the model bench gives (model bench, extracted core):

| Corner | Model THD | Transistor THD | Difference |
|---|---|---|---|
| tt | -44.05 dBc | -43.88 dBc | 0.18 dB |
| ss_hot | -40.63 dBc | -40.76 dBc | 0.13 dB |

The model's small-signal gains follow the gain bench within 0.03 dB at tt, and its -3 dB bandwidth the ac
bench's within the grid of the ac run.
