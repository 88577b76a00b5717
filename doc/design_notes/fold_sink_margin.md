# Fold sinks at ss, 85 C with best-case resistors

At ss, 85 C, 3.0 V with bcs resistors the fold level fell with the rppd that sets it (about 0.32 V), while
the sinks' own degeneration drop barely moved. The margins bench there gave the fold sinks -7.9 mV at the
0 dB code and -9.6 mV at +12 dB, full swing (first cut, schematic). No row failed, but a sink in triode loses
signal and matching, and the same crossing with a lower fold level would be worse.

## Fix

The reference, the two bias legs and the sinks were all widened by the same factor (reference and legs
16.5 to 20 um, sinks 594 to 720 um), so every mirror ratio and degeneration drop stays as it was and the
sinks run at a lower overdrive. A cut in the sinks' degeneration from 37 to 20 ohm was tried first. With the
reference resistor scaled by hand the mirror ratio moved (rppd end resistance), the load current rose, and
the 0 dB gain fell to -3 dB at ss, 85 C, bcs, so it was dropped.

## Result

At ss, 85 C, 3.0 V, bcs the sinks keep 7.7 mV at +12 dB full swing, and at sf, 85 C, 3.0 V, bcs 11.5 mV
(crossings record, margins bench, schematic). This crossing is a corner of the crossed configuration.
