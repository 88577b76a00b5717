"""THD of the V/I's differential drain current, from the vi_cell record."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TONE_HZ = 15.625e6
# the deck settles three periods and records one more (design note "Cost of the THD transients and the planted faults")
PERIODS = 1

record = measure.load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "vi_cell_tone.txt")
time, idiff, vin = record["time"], record["idiff"], record["vin"]
vin_pp = 2 * measure.fundamental_amplitude(time, vin, TONE_HZ, periods=PERIODS)
idiff_pp = 2 * measure.fundamental_amplitude(time, idiff, TONE_HZ, periods=PERIODS)

print(f"thd_dbc = {measure.thd_dbc(time, idiff, TONE_HZ, periods=PERIODS):.3f}")
print(f"vin_pp = {vin_pp:.4f}")
print(f"idiff_pp_ma = {idiff_pp * 1e3:.4f}")
print(f"gm_ms = {0.5 * idiff_pp / vin_pp * 1e3:.4f}")
for order, level in measure.harmonics_dbc(time, idiff, TONE_HZ, periods=PERIODS, count=7).items():
    print(f"hd{order}_dbc = {level:.2f}")
