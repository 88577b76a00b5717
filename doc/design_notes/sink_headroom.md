# Fold sink headroom at ss_hot

The first margins run at ss_hot (+12 dB code, 2 Vpp out) left the fold sinks with 5 mV between their
drain-source voltage and the model's saturation voltage, against 52 mV at ss_cold. The fold nodes sit at an
rppd drop (0.38 V at tt), and at ss_hot the sinks' 0.25 V overdrive plus the 50 mV across their degeneration
used nearly all of it.

Fix: the reference diode, both bias legs and both sinks were widened by half (16.5 um and 594 um at L = 1 um),
with the degeneration unchanged. The sinks' saturation voltage falls from 0.24 to 0.21 V at tt, and the
margins bench at ss_hot now gives 43 mV on the sinks. The common-gate pair is then the closest device at
ss_hot, with 31 mV at the +12 dB peak, because the load node's low peak falls with the pair's overdrive as it
warms (the case the plan could not close on paper).
