"""Run design benches at every corner crossing of sweeps/crossings.toml and tabulate the figures."""
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/crossings.toml"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
WORST = re.compile(r"^# worst: (\S+) \S+ mV \((.+)\)$")

# figure, heading, limits (low, high) from the specification's rows, or None where no row applies
COLUMNS = {
    "gain": (("gain_0_db", "0 dB gain", (-2.5, 2.5)),
             ("step_m6_0_db", "step -6/0", (5.7, 6.3)),
             ("step_0_6_db", "step 0/+6", (5.7, 6.3)),
             ("step_6_12_db", "step +6/+12", (5.7, 6.3))),
    "margins": (("worst_margin_mv", "worst margin mV", (0.0, None)), ("worst_device", "worst device", None)),
    "thd": (("thd_dbc", "THD dBc", (None, -38.0)),),
    "noise": (("vn_10m_nv", "noise nV/rtHz", (None, 25.0)),),
    "ac": (("bw_12_mhz", "bandwidth MHz", (150.0, None)),),
    "op": (("fold_v", "fold V", (None, None)), ("drain_v", "V/I drain V", (None, None)),
           ("lp_v", "load node V", (None, None)), ("isink_ma", "sink mA", (None, None))),
}


class SweepError(RuntimeError):
    """A run that printed no figures, or not the ones expected."""


def corners(config):
    with open(ROOT / config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def read_figures(folder):
    """{name: value} from the `name = number` lines of a run's logs, plus the worst device of a margins run."""
    figures = {}
    for log in ("run.log", "post.log"):
        if not (folder / log).exists():
            continue
        for line in (folder / log).read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
            worst = WORST.match(line)
            if worst:
                figures["worst_device"] = f"{worst[1]} ({worst[2]})"
    return figures


def run(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out / f"{bench}_{corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = read_figures(ROOT / out / f"{bench}_{corner}" / "spec" / bench / corner)
    if result.returncode != 0 or not figures:
        raise SweepError(f"{bench} at {corner} printed no figures (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def outside(value, limits):
    low, high = limits
    return (low is not None and value < low) or (high is not None and value > high)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+", choices=sorted(COLUMNS))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    args = parser.parse_args()

    names = args.corner or corners(args.config)
    jobs = [(bench, corner) for corner in names for bench in args.benches]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(run, args.config, *job, args.out) for job in jobs}

    columns = [column for bench in args.benches for column in COLUMNS[bench]]
    print(f"# Corner crossings, schematic\n\nMade by tools/crossings.py on {args.config}, "
          f"benches {', '.join(args.benches)}. Every figure is from the schematic with estimated wire loads.\n")
    print("| crossing | " + " | ".join(heading for _, heading, _ in columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    failed = 0
    for corner in names:
        cells = []
        for bench in args.benches:
            try:
                figures = futures[(bench, corner)].result()
            except SweepError as error:
                print(error, file=sys.stderr)
                failed += 1
                cells += ["no run"] * len(COLUMNS[bench])
                continue
            for figure, _, limits in COLUMNS[bench]:
                if figure not in figures:
                    raise SweepError(f"{bench} at {corner} did not print {figure}")
                value = figures[figure]
                if limits is None:
                    cells.append(str(value))
                else:
                    cells.append(f"**{value:.2f}**" if outside(value, limits) else f"{value:.2f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")
    print("\nFigures in bold miss the specification's row, or (margins) a device is out of saturation.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
