# Replica timing against the main path

With the replica scaled by the ratio of the measured main-path gain and replica transimpedance alone, the
function bench gave 19.4 dB of echo suppression at tt. A least-squares fit of the residual against the echo
and its derivative showed a 1.6% scale error and a 0.35 ns delay: the main path (50 ohm source, input pair,
V/I drain, switches) lags the replica, which enters at the fold nodes. Removing the fitted delay left 34 dB.

Fix: the bench's DAC plays the echo record with the clock phase that lines it up with the main path. The delay
comes from the phase of main-path gain over replica transimpedance at 20 MHz, measured in the same run. The
polarity still comes from the port equation: a phase beyond 20 degrees (a flipped port would give 180) stops
the bench before the cancelling run, so the figure is missing and the row fails. With the delay, tt gives
30.9 dB. A PHY sets its replica DAC's clock phase the same way.
