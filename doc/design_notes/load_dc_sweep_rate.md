# Apparent hysteresis from a fast DC sweep

The first load_dc bench swept the differential replica current over plus and minus 0.6 mA in 2 us per pass
and found a 3.8 to 4.1 mV gap between the up and down passes in 20 mismatch samples at tt. The gap was the lag
of the circuit's poles (about 1.5 ns at 1.3 V/us of output slew), not a latch: a sweep ten times slower gave
0.39 mV, ten times less. The bench now takes 20 us per pass, so a gap of 1 mV or more means real hysteresis.

## DC sweeps

The first load_dc ran a 40 us transient triangle and compared the rising and falling halves. Its 0.38 to
0.50 mV gap was lag of the poles, so any added capacitance (the extracted core) ate the 1 mV margin, and each
of the row's 80 runs was a transient. The bench now runs two DC sweeps, up then down, 2 uA a point, each point
starting from the last solution. A latch shows as a jump between them, lag is gone, and the gap is a few
hundredths of a millivolt at tt. With the cross pair widened to alpha 2.4 (the planted load_latch fault) the
same bench reads 1859 mV at tt.
