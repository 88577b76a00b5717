"""THD of the thd bench's output, from the record it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TONE_HZ = 15.625e6
# the deck settles three periods and records one more (design note "Cost of the THD transients and the planted faults")
PERIODS = 1

record = measure.load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd.txt")
time, vout, vin = record["time"], record["vout"], record["vin"]
print(f"thd_dbc = {measure.thd_dbc(time, vout, TONE_HZ, periods=PERIODS):.3f}")
print(f"vin_pp = {2 * measure.fundamental_amplitude(time, vin, TONE_HZ, periods=PERIODS):.4f}")
print(f"vout_pp = {2 * measure.fundamental_amplitude(time, vout, TONE_HZ, periods=PERIODS):.4f}")
for order, level in measure.harmonics_dbc(time, vout, TONE_HZ, periods=PERIODS, count=7).items():
    print(f"hd{order}_dbc = {level:.2f}")
