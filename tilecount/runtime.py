"""Core-minutes of sign-off runs"""

import argparse
import os
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, run

SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


@dataclass
class Run:
    configuration: str
    bench: str
    corner: str
    sample: str
    minutes: float


def file_times(folder):
    """Modification times (s) of every file under a folder. Links count as files and are not
    followed, because a cosim link would otherwise bring in the time of a source file."""
    times = []
    try:
        with os.scandir(folder) as entries:
            for entry in entries:
                if entry.is_dir(follow_symlinks=False):
                    times += file_times(entry.path)
                else:
                    times.append(entry.stat(follow_symlinks=False).st_mtime)
    except OSError as error:
        raise MeasureError(f"cannot read {folder}: {error.strerror or error}") from None
    return times


def span_minutes(folder):
    times = file_times(folder)
    if not times:
        raise MeasureError(f"{folder}: a run folder without files")
    return (max(times) - min(times)) / 60


def folders(path):
    try:
        return sorted(entry for entry in path.iterdir())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None


def spec_runs(configuration, spec):
    runs = []
    for bench in folders(spec):
        # leave the table files beside the bench folders
        if not bench.is_dir():
            continue
        points = folders(bench)
        if not points:
            raise MeasureError(f"{bench}: a bench folder without run folders")
        for point in points:
            if not point.is_dir() or point.is_symlink():
                raise MeasureError(f"{point}: expected a run folder")
            match = SAMPLE.match(point.name)
            corner, sample = (match[1], match[2]) if match else (point.name, "-")
            runs.append(Run(configuration, bench.name, corner, sample, span_minutes(point)))
    return runs


def fault_runs(configuration, faults):
    # leave the logs of the clean commands, which are plain files in faults
    return [Run(configuration, f"fault {fault.name}", "-", "-", span_minutes(fault))
            for fault in folders(faults) if fault.is_dir() and not fault.is_symlink()]


def read_runs(root):
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root}: no such folder")
    runs = []
    for configuration in folders(root):
        if not configuration.is_dir():
            raise MeasureError(f"{configuration}: expected a configuration folder")
        spec, faults = configuration / "spec", configuration / "faults"
        found = []
        if spec.is_dir():
            found += spec_runs(configuration.name, spec)
        if faults.is_dir():
            found += fault_runs(configuration.name, faults)
        if not found:
            raise MeasureError(f"{configuration}: no run folder under spec or faults")
        runs += found
    if not runs:
        raise MeasureError(f"{root}: no configuration folder")
    return runs


def table(header, rows):
    """Print rows under a header, text columns to the left and figures to the right."""
    right = [all(isinstance(row[number], (int, float)) for row in rows) for number in range(len(header))]
    lines = [header] + [[f"{cell:.2f}" if isinstance(cell, float) else str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(*lines)]
    for cells in lines:
        print("  ".join(cell.rjust(width) if flush else cell.ljust(width)
                        for cell, width, flush in zip(cells, widths, right)).rstrip())
    print()


def report(root, runs, top):
    print(f"Core-minutes of the sign-off runs in {root}")
    print("The figures are spans of file times (earliest to latest modification) in each run folder,")
    print("summed. They are not measured CPU time.")
    print()

    # sum each configuration
    totals = defaultdict(list)
    for one in runs:
        totals[one.configuration].append(one.minutes)
    rows = [(name, len(minutes), sum(minutes)) for name, minutes in sorted(totals.items())]
    rows.append(("total", len(runs), sum(one.minutes for one in runs)))
    table(("configuration", "runs", "core-min"), rows)

    # sum each bench over its corners and samples
    benches = defaultdict(list)
    for one in runs:
        benches[one.configuration, one.bench].append(one.minutes)
    longest = sorted(benches.items(), key=lambda item: -sum(item[1]))[:top]
    print(f"{top} longest benches")
    table(("configuration", "bench", "runs", "core-min"),
          [(configuration, bench, len(minutes), sum(minutes)) for (configuration, bench), minutes in longest])

    print(f"{top} longest single runs")
    table(("configuration", "bench", "corner", "sample", "min"),
          [(one.configuration, one.bench, one.corner, one.sample, one.minutes)
           for one in sorted(runs, key=lambda one: -one.minutes)[:top]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.runtime")
    parser.add_argument("root", type=Path, help="folder of the configurations' run folders (build/signoff)")
    parser.add_argument("--top", type=int, default=5, help="how many benches and runs to list")
    args = parser.parse_args(argv)
    report(args.root, read_runs(args.root), args.top)


if __name__ == "__main__":
    run(main, "runtime failed")
