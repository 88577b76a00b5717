"""V/I transfer and distortion from the records of the vi_dc bench."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TONE_HZ = 15.625e6
LEVEL_V = 1.0
PEAK_V = 1.4
CENTRE_V = 0.2

folder = Path(os.environ.get("SIGNOFF_DIR", "."))

# transfer on the rising pass from the negative to the positive peak
record = measure.load_wrdata(folder / "vi_dc_transfer.txt")
vin, idiff = measure.rising_pass(record["vin"], record["idiff"])
reached = min(-vin[0], vin[-1])
if reached < PEAK_V - 0.005:
    raise measure.MeasurementError(f"the triangle reaches only {reached:.4f} V of {PEAK_V} V at the pins")

slope = measure.centre_slope(vin, idiff, CENTRE_V)
if slope <= 0:
    raise measure.MeasurementError(f"differential current falls with the input (slope {slope:.4g} A/V)")
positive = measure.transfer_at(vin, idiff, LEVEL_V)
negative = measure.transfer_at(vin, idiff, -LEVEL_V)
compression = 20 * math.log10((positive - negative) / (2 * slope * LEVEL_V))

print(f"gm_ms = {0.5 * slope * 1e3:.4f}")
print(f"idiff_pos_1v_ma = {positive * 1e3:.4f}")
print(f"idiff_neg_1v_ma = {negative * 1e3:.4f}")
print(f"compression_1v_db = {compression:.3f}")
print(f"idiff_max_ma = {np.max(np.abs(record['idiff'])) * 1e3:.4f}")
print(f"vin_peak_v = {reached:.4f}")

# tone at the 0 dB code
record = measure.load_wrdata(folder / "vi_dc_tone.txt")
time, idiff = record["time"], record["idiff"]
harmonics = measure.harmonics_dbc(time, idiff, TONE_HZ)
print(f"thd_vi_dbc = {measure.thd_dbc(time, idiff, TONE_HZ):.3f}")
print(f"hd3_vi_dbc = {harmonics[3]:.2f}")
print(f"hd5_vi_dbc = {harmonics[5]:.2f}")
print(f"ivi_pp_ma = {2e3 * measure.fundamental_amplitude(time, idiff, TONE_HZ):.4f}")
print(f"vin_pp = {2 * measure.fundamental_amplitude(time, record['vin'], TONE_HZ):.4f}")
