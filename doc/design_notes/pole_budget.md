# Pole budget at ss_hot

The plan asked for each pole to be at least 300 MHz at ss_hot, so that the whole path stays above 150 MHz
after extraction. The ac bench splits the +12 dB response into three ratios; at ss_hot on the schematic:

| Stage | -3 dB |
|---|---|
| Source to fold nodes (input network, V/I, V/I drains, switches, fold node) | 221 MHz |
| Fold nodes to load nodes (common gate, load) | 270 MHz |
| Load nodes to outputs (followers into 1 pF) | 291 MHz |
| Whole path | 177 MHz |

No stage reaches the 300 MHz target, though the whole path meets the 150 MHz row with 18% to spare. The V/I
drains carry about 0.86 pF of switch gates and n-well, and the fold nodes about 1 pF with the replica DAC's
0.3 pF. The extracted core will add wiring to these nodes, so the margin is the first thing to check once the
layout exists.

With the core drawn and extracted, the longer attenuator switches and the n-well estimates on the V/I drains
and tail nodes, the same split at ss_hot reads 192 MHz to the fold nodes, 280 MHz to the load nodes and
291 MHz to the outputs, 172 MHz in all (`signoff run` of the locked configuration, extracted core). The input
side, now carrying the 0.8 um switches' gates, sets the bandwidth.
