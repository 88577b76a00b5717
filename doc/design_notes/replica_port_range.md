# Replica port range

The replica DAC sources a DC current into each pin and swings it by the echo replica, so a pin's signal can
never exceed its DC current. With 100 uA a pin the port carried at most 200 uA differential. The model's PAM-5
record (model fitted on the schematic at tt) then held 34 dB of SNDR at the 0 dB code only up to 1.19 times the
record's echoes, and at ff_cold the DAC already clipped on 3 of the 2048 measured symbols at the record's own
echo level. A PHY needs some room above its nominal echo, so we asked for at least 1.2 times.

The replica enters at the fold nodes, where the sinks take the V/I current, the load current and the DAC's DC
current together. We raised the DAC's DC current to 150 uA a pin and widened both fold sinks by the same 50
uA (720 to 747 um, with their degeneration widened alike, so the density and the saturation margin at ss,
85 C, bcs are those of the old sink). The common-gate stage and the load carry the same current as before, and
the supply power does not change, because the extra current comes from the DAC's supply.

With 300 uA differential, the same record at tt holds 34 dB up to 1.75 times the echo at the 0 dB code, 0.88
times at +6 dB and 0.44 times at +12 dB, where the replica asks about 340 uA at its peak. At the codes above
0 dB the echo does not shrink with the gain, so the DAC must supply two and four times the current of the
0 dB code. The datasheet gives the figure for every code and corner. The cost is a coarser DAC step for the
same 10 bits (0.073 uA against 0.049 uA), which does not move the SNDR at the record's echo level (38.4 dB at
tt). An open port now takes 150 uA a side through the common-gate stage (design note "Replica port left
open").
