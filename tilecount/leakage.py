"""Leakage tolerance of the channel by bisection"""

import math
import os
from pathlib import Path

from .pulses import column, starts_high
from .trim_search import ERROR, STOPPED, nodeset, offset
from .waves import MeasureError, count_in_windows, ngspice, read_wrdata, rising_edges, run, value_at, windows

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = BENCHES / "leakage.sp"
OPERATING_POINT = BENCHES / "trim_op.ctl"
STANDARD_IKRUM = 16e-9
RESOLUTION = 0.125e-9
OFFSET_LIMIT_MV = 10
HITS = (0.9e-6, 2e-6, 4)
EMPTY = (8.9e-6, 2e-6, 4)
STOP = 17e-6
CODES = {8: (0, 0, 0, 1), 0: (0, 0, 0, 0)}

TRIAL = """.save v(out) v(xdut.xcore.amp_out) v(vref)
* Steps are held to 20 ns at most, as in the counting benches, against convergence failures at
* the first comparator edge after a quiet stretch.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {stop} 0 20n
let amp_out = v(xdut.xcore.amp_out)
wrdata {name}.txt v(out) amp_out v(vref)
.endc
"""


def setting():
    """The Krummenacher current of the run, from SIGNOFF_IKRUM or else the standard setting."""
    text = os.environ.get("SIGNOFF_IKRUM", "").strip()
    if not text:
        return STANDARD_IKRUM, False
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_IKRUM={text!r} is not a number") from None
    if not value > 0:
        raise MeasureError(f"SIGNOFF_IKRUM={text!r} is not a positive current")
    return value, True


def check_log(log, name):
    """Fail on any sign in an ngspice log that the run stopped or went wrong."""
    for line in log.split("\n"):
        if STOPPED.search(line) or ERROR.search(line):
            raise MeasureError(f"{name}: ngspice: {line.strip()}")


def judge(waves, vdd, stop=STOP):
    """Pulses in each hit and empty window of a trial, whether it passed, and amp_out - vref
    before the first hit.

    A hit window holds its own pulse when out rises exactly once in it and is low at its start.
    An empty window counts its rising edges and one more when it starts with out high.
    """
    time = waves[next(iter(waves))]
    if "v(out)" not in waves:
        raise MeasureError("no wave of out in the trial's file")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the trial ends at {time[-1] * 1e6:.3f} us, before {stop * 1e6:g} us")
    out = waves["v(out)"]
    edges = rising_edges(time, out, vdd / 2)
    end = float(time[-1])

    spans = windows(*HITS)
    hits = count_in_windows(edges, spans, end)
    busy = starts_high(time, out, spans, vdd / 2)
    own = [count == 1 and not high for count, high in zip(hits, busy)]

    spans = windows(*EMPTY)
    empty = [count + int(high) for count, high in
             zip(count_in_windows(edges, spans, end), starts_high(time, out, spans, vdd / 2))]

    rest = value_at(time, column(waves, "amp_out") - column(waves, "vref"), HITS[0])
    return hits, empty, all(own) and not any(empty), rest


def steps(high, resolution=RESOLUTION):
    """Halvings of the bracket from 0 to high that bring it to resolution or below."""
    return max(1, math.ceil(math.log2(high / resolution) - 1e-9))


def bisect(passes, high, resolution=RESOLUTION):
    """Last passing level between 0 and high, to resolution. Level 0 is tried first, and a channel
    that fails there gives 0."""
    if not passes(0.0):
        print("note: the trial fails with no leakage")
        return 0.0
    low = 0.0
    for _ in range(steps(high, resolution)):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def simulate(folder, name, cards, control):
    """Run the leakage circuit with extra cards and a control section; the log's text."""
    log = ngspice(folder, name, f"* leakage {name}\n"
                                f".include {os.environ['SIGNOFF_HEADER']}\n"
                                f".include {os.environ['SIGNOFF_NETLIST']}\n"
                                f".include {DECK}\n"
                                f"{cards}{control}.end\n")
    check_log(log, name)
    return log


def tolerance(folder, code, ikrum, vdd):
    """Largest leakage in A at which the channel at this code still counts every hit once."""
    bits = " ".join(f"c{index}={bit}" for index, bit in enumerate(CODES[code]))
    cards = f".param ikrum={ikrum:.6g}\n.param {bits}\n"

    # find the operating point with no leakage
    (folder / "operating_point.txt").unlink(missing_ok=True)
    log = simulate(folder, f"code{code}_operating_point", cards, OPERATING_POINT.read_text())
    start = offset(log)
    print(f"code {code}: amp_out - vref at the operating point {start:.3f} mV")
    if abs(start) > OFFSET_LIMIT_MV:
        raise MeasureError(f"code {code}: no true operating point, amp_out lies {start:.1f} mV from vref")
    guess = nodeset((folder / "operating_point.txt").read_text())

    # bisect the leakage from there
    trials = []

    def passes(level):
        name = f"code{code}_trial{len(trials)}"
        trials.append(level)
        control = TRIAL.format(stop=f"{STOP:g}", name=name)
        simulate(folder, name, f"{cards}.param leakage={level:.6g}\n{guess}", control)
        hits, empty, passed, rest = judge(read_wrdata(folder / f"{name}.txt"), vdd)
        print(f"trial: code {code} leakage {level * 1e9:.4f} nA rest {rest * 1e3:.2f} mV "
              f"hits {hits} empty {empty} {'pass' if passed else 'fail'}")
        return passed

    return bisect(passes, ikrum / 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ikrum, given = setting()
    print(f"leakage tolerance at {os.environ.get('SIGNOFF_CORNER', '?')}, ikrum {ikrum * 1e9:g} nA"
          f"{'' if given else ' (SIGNOFF_IKRUM not set, standard setting)'}")
    found = {code: tolerance(folder, code, ikrum, vdd) for code in CODES}
    for code, level in found.items():
        print(f"tolerance_code{code}_na = {level * 1e9:.4f}")


if __name__ == "__main__":
    run(main, "leakage search failed")
