"""One mismatch sample: 1 when the three gain steps and THD all meet the specification's rows, else 0."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TONE_HZ = 15.625e6
# the deck settles three periods and records one more (design note "Cost of the THD transients and the planted faults")
PERIODS = 1
STEP_LIMITS_DB = (5.7, 6.3)
THD_LIMIT_DBC = -38.0
CODES = {"m6": -6, "0": 0, "6": 6, "12": 12}

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (folder / "run.log").read_text()
gains = {}
for name, code in CODES.items():
    found = re.findall(rf"(?m)^gain_{name}_db = (\S+)\s*$", log)
    if len(found) != 1:
        raise SystemExit(f"run.log holds {len(found)} lines for gain_{name}_db, expected one")
    gains[code] = float(found[0])

steps = measure.gain_steps_db(gains)
worst_name, worst_error = measure.worst_step_error_db(steps)
record = measure.load_wrdata(folder / "mc_thd.txt")
thd = measure.thd_dbc(record["time"], record["vout"], TONE_HZ, periods=PERIODS)

steps_meet = all(STEP_LIMITS_DB[0] <= step <= STEP_LIMITS_DB[1] for step in steps.values())
for name, step in steps.items():
    print(f"{name}_db = {step:.4f}")
print(f"worst_step_error_db = {worst_error:.4f}")
print(f"thd_dbc = {thd:.3f}")
print(f"meets = {int(steps_meet and thd <= THD_LIMIT_DBC)}")
