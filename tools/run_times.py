"""Core-minutes of each configuration's benches, from the run folders that signoff leaves."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

# signoff writes the command line first (a deck's or a command bench's) and the logs as the run goes
STARTS = ("run.log.cmd", "command.log.cmd")


class RunTimeError(RuntimeError):
    """A run folder whose times cannot be read."""


def run_seconds(folder):
    """Seconds from a run's command line to the last file it wrote."""
    folder = Path(folder)
    found = [folder / name for name in STARTS if (folder / name).is_file()]
    if len(found) != 1:
        raise RunTimeError(f"{folder}: {len(found)} of the command lines {' and '.join(STARTS)}, expected one")
    start = found[0]
    return max(path.stat().st_mtime for path in folder.iterdir() if path.is_file()) - start.stat().st_mtime


def group_of(folder, top):
    """(configuration, part): the bench of a spec run, else the two folders under the configuration."""
    parts = Path(folder).relative_to(top).parts
    if len(parts) < 3:
        raise RunTimeError(f"{folder}: not a run folder under a configuration")
    if parts[1] == "spec":
        if len(parts) < 4:
            raise RunTimeError(f"{folder}: no bench under spec")
        return parts[0], parts[2]
    return parts[0], "/".join(parts[1:3])


def run_times(top):
    """{(configuration, part): [runs, seconds]} over every run folder below top."""
    top = Path(top)
    folders = sorted({path.parent for name in STARTS for path in top.rglob(name)})
    if not folders:
        raise RunTimeError(f"{top}: no run folders")
    table = defaultdict(lambda: [0, 0.0])
    for folder in folders:
        entry = table[group_of(folder, top)]
        entry[0] += 1
        entry[1] += run_seconds(folder)
    return dict(table)


def report(table):
    lines = ["Wall time of the one-thread runs, summed from their folders (core-minutes; a loaded machine reads high):",
             f"{'configuration':24} {'bench or part':24} {'runs':>5} {'core-min':>9}"]
    totals = defaultdict(float)
    for (config, part), (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"{config:24} {part:24} {runs:5d} {seconds / 60:9.1f}")
        totals[config] += seconds
    for config, seconds in sorted(totals.items()):
        lines.append(f"{config:24} {'all runs':24} {'':5} {seconds / 60:9.1f}")
    lines.append(f"{'every configuration':24} {'all runs':24} {'':5} {sum(totals.values()) / 60:9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="folder that holds one folder a configuration, e.g. build/signoff")
    options = parser.parse_args(argv)
    try:
        print(report(run_times(options.top)))
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
