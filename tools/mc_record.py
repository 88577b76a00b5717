"""Table of a mismatch run: one line per sample with its steps, THD and verdict, failures included."""
import re
import sys
from pathlib import Path

FIGURES = ("step_m6_0_db", "step_0_6_db", "step_6_12_db", "thd_dbc", "meets")


def main(folder):
    runs = sorted(Path(folder, "spec", "mc").glob("*/post.log"))
    if not runs:
        raise SystemExit(f"no mc runs under {folder}/spec/mc")
    print("sample," + ",".join(FIGURES))
    failures = 0
    for log in runs:
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text()))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            print(f"{log.parent.name}," + ",".join(values.get(name, "missing") for name in FIGURES))
            failures += 1
            continue
        failures += values["meets"] != "1"
        print(f"{log.parent.name}," + ",".join(values[name] for name in FIGURES))
    print(f"# {len(runs)} samples, {failures} failing or unmeasured", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1])
