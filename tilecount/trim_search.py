"""Runs the trim search of benches/trim_search.sp on one corner and mismatch sample"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_search.sp"
STEPS = 16
BASELINE_SPREAD = 1e-3
FIGURES = ("threshold_code0_e", "threshold_code15_e", "target_code")

# What a transient that stops early leaves in the log. Such a step is rerun by the deck itself.
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|measure\s+top\b.*out of interval|meas tran top .* failed!", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error", re.I)


def judge(log):
    """Figures of a finished search, or MeasureError for a log that shows a failure.

    A time-step failure passes only where the deck announced a rerun of that step, and every
    step must have finished.
    """
    lines = log.split("\n")
    retries = sum(line.startswith("retry:") for line in lines)
    failed = [line for line in lines if line.startswith("step_failed:")]
    if failed:
        raise MeasureError(f"a transient stopped early twice ({failed[0]})")
    stopped = [line for line in lines if STOPPED.search(line)]
    others = [line for line in lines if ERROR.search(line) and not STOPPED.search(line)]
    if others:
        raise MeasureError(f"ngspice: {others[0].strip()}")
    if stopped and not retries:
        raise MeasureError(f"ngspice: {stopped[0].strip()}, and no step was rerun")
    steps = [line.split() for line in lines if line.startswith("step:")]
    if len(steps) != STEPS:
        raise MeasureError(f"{len(steps)} bisection steps finished, not {STEPS}")

    # The baseline before the strobe does not depend on the level, so a spread means that an
    # operating point was not found.
    try:
        baselines = [float(words[words.index("baseline") + 1]) for words in steps]
    except (ValueError, IndexError):
        raise MeasureError("a step line has no baseline") from None
    spread = max(baselines) - min(baselines)
    if spread > BASELINE_SPREAD:
        raise MeasureError(f"amp_out before the strobe spreads by {spread * 1e3:.2f} mV over the steps")
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = (\S+)$", log)
        if not match:
            raise MeasureError(f"no {name} in the log")
        found[name] = float(match[1])
    return found, retries


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    top = folder / "trim_search.cir"
    top.write_text("* trim search\n"
                   f".include {os.environ['SIGNOFF_HEADER']}\n"
                   f".include {os.environ['SIGNOFF_NETLIST']}\n"
                   f".include {DECK}\n"
                   ".end\n")
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}")
    done = subprocess.run(["ngspice", "-b", str(top)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim_search.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder}/trim_search.log")
    found, retries = judge(log)
    print(f"retried steps: {retries}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
