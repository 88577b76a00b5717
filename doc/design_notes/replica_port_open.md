# Replica port left open

With no DAC on the replica pins, the 100 uA per side that the DAC would source must come through the
common-gate stage instead, so the load current rises from about 0.36 to 0.46 mA per side. We ran load_dc,
thd and gain once with the port open (`--at replica_dc=0`, which removes the DAC's DC current and keeps its
1 MOhm and 0.3 pF) and once driven, schematic at tt:

| Figure | Port driven | Port open |
|---|---|---|
| 0 dB code gain | +0.53 dB | +0.14 dB |
| THD, 2 Vpp at 15.625 MHz, 0 dB code | -45.6 dBc | -48.0 dBc |
| load_dc gap between sweep passes | 0.43 mV | 0.37 mV |
| load_dc transimpedance at the centre | 2.60 kOhm | 2.49 kOhm |

The gain falls by 0.39 dB, THD improves because the load runs at a higher current, and the load stays free
of hysteresis.

## With 150 uA a pin

The port's DC current was later raised to 150 uA a pin (design note "Replica port range"), so an open port
now moves 150 uA a side through the common-gate stage. The gain bench at tt on the extracted core gives the
0 dB code -0.04 dB with the port driven and -0.58 dB open (`--at replica_dc=0`), 0.54 dB lower. Every step
stays within 0.06 dB of its driven value.
