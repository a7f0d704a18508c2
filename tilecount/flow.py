"""OpenROAD flow and routed timing of trim_search"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .waves import MeasureError, run

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "OPENROAD_EXE", "RESULTS_DIR", "LOG_DIR")
THREADS = 2

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing", re.M)
SLACK = re.compile(r"^worst (setup|hold) (\w+) (\S+)\s*$", re.M)

# OpenSTA reports a slack of 1e30 or more where no path is checked.
NO_PATH_NS = 1e6


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    if not ROUTED.search(text):
        raise MeasureError("the route log does not show a completed detailed route")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise MeasureError("the route log has no violation count")
    return int(counts[-1])


def corner_slacks(text, corner):
    """(setup, hold) worst slacks in ns from the timing log of one corner."""
    found = {}
    for check, named, value in SLACK.findall(text):
        if named != corner:
            raise MeasureError(f"the {corner} timing log reports the {named} corner")
        try:
            found[check] = float(value)
        except ValueError:
            raise MeasureError(f"{corner}: unparsed {check} slack {value!r}") from None
    for check in ("setup", "hold"):
        if check not in found:
            raise MeasureError(f"{corner}: no worst {check} slack in the timing log")
        if not math.isfinite(found[check]) or abs(found[check]) >= NO_PATH_NS:
            raise MeasureError(f"{corner}: no {check} path was timed")
    return found["setup"], found["hold"]


def settings(text):
    """{name: value} of the lines that 'make print-NAME' writes."""
    found = {}
    for line in text.split("\n"):
        name, colon, value = line.partition(": ")
        if colon and name in SETTINGS:
            found[name] = value.strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise MeasureError(f"ORFS did not print {', '.join(missing)}")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def make(flow_home, work, targets, log):
    """Run ORFS make on the project's design, appending its output to the log."""
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    with open(log, "a") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print("\n".join(read(log).rstrip().split("\n")[-15:]), file=sys.stderr)
        raise MeasureError(f"make {' '.join(targets)} failed (exit {done.returncode}); see {log}")


def flow_settings(flow_home, work):
    """The values that ORFS gives the variables in SETTINGS for this design."""
    command = ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               *[f"print-{name}" for name in SETTINGS]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"ORFS could not print its settings: {done.stderr.strip()[-300:]}")
    return settings(done.stdout)


def time_corner(found, work, corner):
    """(setup, hold) worst slacks of the routed layout with only this corner's Liberty loaded."""
    folder = work / "timing"
    log = folder / f"{corner}.log"
    results = Path(found["RESULTS_DIR"])
    libraries = found[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1:
        raise MeasureError(f"{corner}: expected one Liberty file, ORFS lists {len(libraries)}")
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_LIB=libraries[0], TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(FLOW / "constraint.sdc"),
                       TIMING_REPORTS=str(folder))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        read(environment[name])
    command = [found["OPENROAD_EXE"], "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    text = read(log)
    errors = [line for line in text.split("\n") if line.startswith(("[ERROR", "Error"))]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{corner} timing failed: {errors[0] if errors else f'exit {done.returncode}'}; see {log}")
    return corner_slacks(text, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR") or "build/flow",
                        help="build folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(arguments.work).resolve()
    if not (flow_home / "Makefile").is_file():
        raise MeasureError(f"{flow_home}: no ORFS flow here (set FLOW_HOME)")

    # Start from an empty run
    for part in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / part, ignore_errors=True)
    (work / "timing").mkdir(parents=True)
    log = work / "flow.log"
    log.write_text("")
    found = flow_settings(flow_home, work)

    # Run the flow stage by stage
    began = time.monotonic()
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        make(flow_home, work, [stage], log)
    print(f"flow: finished in {time.monotonic() - began:.0f} s, log {log}", flush=True)

    # Read the router's count
    violations = route_violations(read(Path(found["LOG_DIR"]) / "5_2_route.log"))

    # Time each corner alone
    setups, holds = [], []
    for corner in CORNERS:
        print(f"flow: timing at {corner} with the OpenRCX parasitics of the routed layout", flush=True)
        setup, hold = time_corner(found, work, corner)
        print(f"flow: {corner} worst setup {setup:.3f} ns, worst hold {hold:.3f} ns", flush=True)
        setups.append(setup)
        holds.append(hold)

    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    run(main, "flow failed")
