# Apparent hysteresis from a fast DC sweep

The first load_dc bench swept the differential replica current over plus and minus 0.6 mA in 2 us per pass
and found a 3.8 to 4.1 mV gap between the up and down passes in 20 mismatch samples at tt. The gap was the lag
of the circuit's poles (about 1.5 ns at 1.3 V/us of output slew), not a latch: a sweep ten times slower gave
0.39 mV, ten times less. The bench now takes 20 us per pass, so a gap of 1 mV or more means real hysteresis.
