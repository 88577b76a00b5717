"""Every gain code against its nominal 20 log10(n / 2), and the smallest step between adjacent codes."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
gains = {int(code, 2): float(value) for code, value in re.findall(r"^gain_c([01]{3})_db = (\S+)$", log, re.M)}
try:
    errors, smallest = measure.code_gain_errors_db(gains)
    code, worst = measure.worst_code_error_db(errors)
except measure.MeasurementError as error:
    sys.exit(f"gain_post: {error}")
print(f"code_error_db = {abs(worst):.4f}")
print(f"code_error_worst_code = {code}")
print(f"code_step_min_db = {smallest:.4f}")
