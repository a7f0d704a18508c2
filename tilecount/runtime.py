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


def report(root, runs, top):
    print(f"Core-minutes of the sign-off runs in {root}")
    print("The figures are spans of file times (earliest to latest modification) in each run folder,")
    print("summed. They are not measured CPU time.")
    print()

    # sum each configuration
    totals = defaultdict(float)
    counts = defaultdict(int)
    for one in runs:
        totals[one.configuration] += one.minutes
        counts[one.configuration] += 1
    print(f"{'configuration':<16} {'runs':>6} {'core-min':>9}")
    for name in sorted(totals):
        print(f"{name:<16} {counts[name]:>6} {totals[name]:>9.1f}")
    print(f"{'total':<16} {len(runs):>6} {sum(totals.values()):>9.1f}")
    print()

    # sum each bench over its corners and samples
    benches = defaultdict(list)
    for one in runs:
        benches[one.configuration, one.bench].append(one)
    longest = sorted(benches.items(), key=lambda item: -sum(one.minutes for one in item[1]))[:top]
    print(f"{top} longest benches")
    print(f"{'configuration':<16} {'bench':<32} {'runs':>6} {'core-min':>9}")
    for (configuration, bench), group in longest:
        print(f"{configuration:<16} {bench:<32} {len(group):>6} {sum(one.minutes for one in group):>9.1f}")
    print()

    print(f"{top} longest single runs")
    print(f"{'configuration':<16} {'bench':<32} {'corner':<32} {'sample':>6} {'min':>7}")
    for one in sorted(runs, key=lambda one: -one.minutes)[:top]:
        print(f"{one.configuration:<16} {one.bench:<32} {one.corner:<32} {one.sample:>6} {one.minutes:>7.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.runtime")
    parser.add_argument("root", type=Path, help="folder of the configurations' run folders (build/signoff)")
    parser.add_argument("--top", type=int, default=5, help="how many benches and runs to list")
    args = parser.parse_args(argv)
    report(args.root, read_runs(args.root), args.top)


if __name__ == "__main__":
    run(main, "runtime failed")
