"""Runs the trim search of benches/trim_search.sp on one corner and mismatch sample

The operating point is found once (benches/trim_op.ctl), checked, and given to the bisection
(benches/trim_bisect.ctl) as a nodeset, because the Krummenacher loop lets gmin stepping settle on
false points when every step starts from nothing.
"""

import math
import os
import re
from pathlib import Path

from .waves import MeasureError, circuit, ngspice, run

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = BENCHES / "trim_search.sp"
OFFSET_LIMIT_MV = 10
STEPS = 8
BASELINE_SPREAD = 1e-3
FIGURES = ("threshold_code0_e", "threshold_code15_e", "target_code")

# What a failed transient or operating point leaves in the log. The deck reruns such a step itself.
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|Transient op failed|operating point could not be simulated|"
                     r"Transient solution failed|"
                     r"measure\s+(top|baseline|reference)\b.*out of interval|meas tran (top|baseline|reference) .* failed!", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error", re.I)


def judge(log, steps=STEPS):
    """Figures of a finished search, or MeasureError for a log that shows a failure.

    steps is the number of bisection steps at each of the two codes.

    A failed transient or operating point passes only where the deck announced a rerun of that
    step, and every step must have finished.
    """
    lines = log.split("\n")
    retries = sum(line.startswith("retry:") for line in lines)
    failed = [line for line in lines if line.startswith("step_failed:")]
    if failed:
        raise MeasureError(f"a step failed after its retries ({failed[0]})")
    stopped = [line for line in lines if STOPPED.search(line)]
    others = [line for line in lines if ERROR.search(line) and not STOPPED.search(line)]
    if others:
        raise MeasureError(f"ngspice: {others[0].strip()}")
    if stopped and not retries:
        raise MeasureError(f"ngspice: {stopped[0].strip()}, and no step was rerun")
    finished = [line.split() for line in lines if line.startswith("step:")]
    if len(finished) != 2 * steps:
        raise MeasureError(f"{len(finished)} bisection steps finished, not {2 * steps}")

    # The baseline before the strobe does not depend on the level, so a spread means that an
    # operating point was not found.
    try:
        baselines = [float(words[words.index("baseline") + 1]) for words in finished]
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


def nodeset(listing):
    """.nodeset lines from ngspice's 'print all' of an operating point."""
    lines = []
    for line in listing.split("\n"):
        match = re.match(r"^([\w.]+) = (\S+)$", line.strip())
        if match and match[1] != "offset_mv":
            lines.append(f".nodeset v({match[1]})={float(match[2]):.9g}")
    if not lines:
        raise MeasureError("the operating point listing has no node voltages")
    return "\n".join(lines) + "\n"


def offset(log):
    """The last amp_out - vref of the operating-point run, in mV."""
    found = re.findall(r"(?m)^offset_mv = (\S+)$", log)
    if not found:
        raise MeasureError("the operating-point run printed no offset_mv")
    return float(found[-1])


def simulate(folder, name, extra, control):
    """Run the circuit with extra cards and a control section; the log's text."""
    return ngspice(folder, name, circuit(f"trim search {name}", f".include {DECK}\n{extra}{control.read_text()}") + ".end\n")


def search(folder, steps=STEPS, prefix=""):
    """Injected thresholds at codes 0 and 15 and the target code of the circuit in the header.

    The runs are named with prefix in folder. Returns the figures of judge().
    """
    # find and check the operating point
    log = simulate(folder, f"{prefix}operating_point", "", BENCHES / "trim_op.ctl")
    baseline = offset(log)
    print(f"amp_out - vref at the operating point: {baseline:.3f} mV")
    if abs(baseline) > OFFSET_LIMIT_MV:
        raise MeasureError(f"no true operating point: amp_out lies {baseline:.1f} mV from vref")
    cards = nodeset((folder / "operating_point.txt").read_text())
    if steps != STEPS:
        cards += f".param bisection_steps={steps}\n"

    # bisect from that operating point
    log = simulate(folder, f"{prefix}bisection", cards, BENCHES / "trim_bisect.ctl")
    found, retries = judge(log, steps)
    print(f"retried steps: {retries}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}")
    found = search(folder)
    if not math.isfinite(found["target_code"]):
        raise MeasureError("the threshold does not move with the code, so there is no target code")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main, "trim search failed")
