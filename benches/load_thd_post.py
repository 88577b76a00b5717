"""THD and output swing for each alpha and shunt of the load_thd sweep."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TONE_HZ = 15.625e6
SHEET_OHM = 260.0

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
records = sorted(folder.glob("load_thd_*.txt"))
if len(records) != 15:
    raise SystemExit(f"expected 15 sweep records in {folder}, found {len(records)}")

for path in records:
    alpha, length = re.fullmatch(r"load_thd_([\d.]+)_([\d.]+)u\.txt", path.name).groups()
    record = measure.load_wrdata(path)
    time, vout = record["time"], record["vout"]
    # rppd body only, 1 um wide; contacts add about 70 ohm
    shunt_k = SHEET_OHM * float(length) / 1e3
    tag = f"a{alpha.replace('.', 'p')}_r{shunt_k:.1f}k".replace(".", "p")
    print(f"thd_{tag}_dbc = {measure.thd_dbc(time, vout, TONE_HZ):.2f}")
    print(f"vout_pp_{tag} = {2 * measure.fundamental_amplitude(time, vout, TONE_HZ):.4f}")
