# Code change with opposite and skewed pins

A slot of litvane_atten_drive is a current-starved inverter and a fast inverter, so a rising edge through
it takes the slow node's fall time and a falling edge its rise time. The two differ with the corner. When
one bit rises while another falls (011 to 100), two units can then turn on much closer than a slot: at
ff_cold dump1b and pass2a turn on 0.26 ns apart, and with g2 1 ns ahead of the other pins two units turn on
together twice and dn falls to 0.484 V (whole amplifier, schematic). A late g2 (5 ns) also lets g1's hold
release its dump lines while g2's still turn on, and they dip to -0.080 V. Every code-change row still
holds in these cases, but the drivers no longer turn the units on one at a time.

## Attempt

A redesign was built and run on the extracted core:

| Block | Change |
|---|---|
| slot | two identical starved stages, so that either edge passes one slow fall and one slow rise (0.82 ns at tt) |
| slot order | g0's unit at slot 0, g1's at slots 2 and 3, g2's at slots 5 to 8, slots 1 and 4 empty |
| pair | two inverters between the slot chain and the pair, so loaded and empty slots run alike |
| hold | one per unit pair, started by its own slot, so the lines are released a slot apart |
| late and inverted late | a 1/1 um pull-down and a 4/4 um MOS capacitor on each, which keeps them within 60 mV of vss (they reach -0.18 V today) |

The code_change bench gained 011 to 100 and back, with the pins together and with g2 0.5 ns ahead and
behind, and a figure for the shortest time between two switch gates falling through 0.3 V. Results
(code_change bench, extracted core, eight changes):

| Corner | Lowest drain | Shortest turn-on spacing | Settling | CPU of the bench |
|---|---|---|---|---|
| tt | 0.771 V | 0.78 ns | 57.8 ns (53.9 before) | 482 s (301 s before, four changes) |
| ss_cold | 0.871 V | 0.86 ns | 60.7 ns (59.2) | 494 s |
| ss_hot | 0.808 V | 1.09 ns | 77.7 ns (63.5) | 414 s |
| ff_cold | 0.693 V | 0.62 ns | 46.2 ns (43.6) | 512 s |

With g2 0.5 ns early, g2's first unit still followed g1's last by 0.95 ns at ff_cold, so a pin skew limit
of 0.5 ns would hold. The release a slot apart took the bump after 000 to 111 at tt from -158 mV to
-106 mV, but the later releases lengthened the settling at every corner.

## Why it is not kept

The drivers went from 187 to 357 MOS devices, and the whole amplifier from about 550 to 750, so every
transient of every bench costs about a third more (thd at tt 174 s against about 130 s on the same
machine). That takes CI past its 130 core-minute budget. The next cut keeps the symmetric slot with fewer
devices: the two starved stages joined directly, without inverters between them, the empty slots, and one
hold a bit as today, with a staggered release only if it shortens the settling.

The opposite and skewed changes are now in the code_change bench at every corner, with the drivers kept
at one hold a bit. Every row holds with the code pins up to 0.5 ns apart, which is the skew limit (design
note "Code change: release, hold nodes and pin skew").
