"""Leakage tolerance of the channel"""

import math
import os
import re
from pathlib import Path

import numpy as np

from .pulses import column, starts_high
from .waves import (MeasureError, check_settings, circuit, count_in_windows, ngspice, read_wrdata, rising_edges,
                    run, value_at, windows)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = BENCHES / "leakage.sp"
STANDARD_IKRUM = 16e-9
RESOLUTION = 0.25e-9
SWEEP_POINTS = 400
MARGIN = 1.5e-3
OFFSET_LIMIT_MV = 10
HITS = (0.9e-6, 2e-6, 4)
EMPTY = (8.9e-6, 2e-6, 4)
STOP = 17e-6
CODES = {8: (0, 0, 0, 1), 0: (0, 0, 0, 0)}

# What a failed transient or operating point leaves in an ngspice log
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|Transient op failed|operating point could not be simulated|"
                     r"Transient solution failed", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error", re.I)

# The Krummenacher loop lets gmin stepping settle on false points, so the operating point is found
# once, checked, and handed to every later run as a nodeset.
OPERATING_POINT = """.control
set num_threads=1
op
let offset_mv = (v(xdut.xcore.amp_out) - v(vref))*1e3
print offset_mv
print all > operating_point.txt
if abs(offset_mv) gt 10
  echo "retry: operating point with source stepping"
  option gminsteps=-1
  op
  let offset_mv = (v(xdut.xcore.amp_out) - v(vref))*1e3
  print offset_mv
  print all > operating_point.txt
end
.endc
"""

SWEEP = """.save v(out) v(xdut.xcore.amp_out) v(xdut.xcore.bl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ileak 0 {high} {step}
let amp_out = v(xdut.xcore.amp_out)
let bl = v(xdut.xcore.bl)
wrdata {name}.txt v(out) amp_out bl
.endc
"""

# A trial ends once it has failed: at a second rising edge of out within one hit window, counted
# by two flip-flops that are held clear up to the first window and cleared at each later one, or at
# out high in the empty windows. The digital part only reads out.
TRIAL = """* end of a trial that has failed
vwindow window 0 pwl({window})
aout [out] [out_d] half_vdd
awindow [window] [window_d] half_one
apullup one pullup
afirst one out_d NULL window_d first NULL flop
asecond first out_d NULL window_d second NULL flop
asecond_a [second] [second_a] level
.model half_vdd adc_bridge(in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12)
.model half_one adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model pullup d_pullup
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model level dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

.save v(out) v(xdut.xcore.amp_out) v(vref) v(second_a)
* Steps are held to 20 ns at most, as in the counting benches, against convergence failures at
* the first comparator edge after a quiet stretch.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(second_a) > 0.5
stop when v(out) > {half:g} when time > {empty_start:g}
tran 5n {stop:g} 0 20n
let amp_out = v(xdut.xcore.amp_out)
wrdata {name}.txt v(out) amp_out v(vref)
.endc
"""

# What ngspice prints when a stop condition of the trial ends it
ENDED = re.compile(r"condition met: stop")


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


def firing(waves, vdd, margin=MARGIN):
    """From a DC sweep of the leakage: the level at which out first rests high, or None, and the
    level at which amp_out comes within margin of bl, or None.

    A channel whose baseline rests on its threshold counts nothing, so the first level fails every
    trial. The second is where a trial is first tried.
    """
    level = waves[next(iter(waves))]
    if "v(out)" not in waves:
        raise MeasureError("no wave of out in the sweep's file")
    if level.size < 2 or np.any(np.diff(level) <= 0):
        raise MeasureError("the sweep's levels do not rise")
    high = rising_edges(level, waves["v(out)"], vdd / 2)
    top = float(high[0]) if high.size else None
    if waves["v(out)"][0] >= vdd / 2:
        top = float(level[0])
    near = rising_edges(level, column(waves, "amp_out") - column(waves, "bl"), -margin)
    start = float(near[0]) if near.size else None
    return top, start


def search(passes, top, start=None, resolution=RESOLUTION, ceiling=None):
    """Largest level, a whole number of resolution steps, at which passes() holds, taking levels
    under a pass to pass and levels over a fail to fail.

    top is taken to fail and is tried only when every level under it passed, and then the bracket
    doubles up to ceiling, which is never tried. The first level tried is start, or else the middle.
    After a fail the next try lies 1, 2, 4 ... steps lower, but never under the middle of what is
    left. Level 0 is tried only when nothing else passed.
    """
    low = 0
    high = max(1, math.ceil(top / resolution - 1e-9))
    limit = max(high, math.ceil((top if ceiling is None else ceiling) / resolution - 1e-9))
    index = None if start is None else math.floor(start / resolution + 1e-9)
    stride = 1
    failed = False
    while True:
        while high - low > 1:
            if index is None or not low < index < high:
                index = (low + high) // 2
            if passes(index * resolution):
                low, index = index, None
            else:
                high, failed = index, True
                index = max((low + high) // 2, high - stride)
                stride *= 2
        if failed or high >= limit:
            break
        if not passes(high * resolution):
            break
        low, high = high, min(limit, 2 * high)
    if low == 0 and not passes(0.0):
        print("note: the trial fails with no leakage")
    return low * resolution


def simulate(folder, name, cards, control):
    """Run the leakage circuit with extra cards and a control section; the log's text."""
    log = ngspice(folder, name, circuit(f"leakage {name}", f".include {DECK}\n{cards}{control}") + ".end\n")
    check_log(log, name)
    check_settings(log)
    return log


def window_clear(hits=HITS):
    """PWL points of the flip-flops' clear: high up to the first hit window, then 10 ns at the start
    of each later one."""
    start, period, count = hits
    points = [(0, 1), (start + 10e-9, 1), (start + 11e-9, 0)]
    for index in range(1, count):
        edge = start + index * period
        points += [(edge, 0), (edge + 1e-9, 1), (edge + 11e-9, 1), (edge + 12e-9, 0)]
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def ended(waves, vdd):
    """Why a trial that its stop conditions ended has failed."""
    time = waves[next(iter(waves))]
    end = float(time[-1])
    if "v(out)" not in waves or end < HITS[0]:
        raise MeasureError(f"the trial ended at {end * 1e6:.3f} us with no failure to show for it")
    if end >= EMPTY[0] and waves["v(out)"][-1] > vdd / 2:
        return f"out high in an empty window at {end * 1e6:.2f} us"
    window = min(int((end - HITS[0]) // HITS[1]), HITS[2] - 1)
    return f"a second pulse in hit window {window + 1} at {end * 1e6:.2f} us"


def tolerance(folder, code, ikrum, vdd):
    """Largest leakage in A at which the channel at this code still counts every hit once."""
    bits = " ".join(f"c{index}={bit}" for index, bit in enumerate(CODES[code]))
    cards = f".param {bits}\n"

    # find the operating point with no leakage
    (folder / "operating_point.txt").unlink(missing_ok=True)
    log = simulate(folder, f"code{code}_operating_point", cards, OPERATING_POINT)
    start = offset(log)
    print(f"code {code}: amp_out - vref at the operating point {start:.3f} mV")
    if abs(start) > OFFSET_LIMIT_MV:
        raise MeasureError(f"code {code}: no true operating point, amp_out lies {start:.1f} mV from vref")
    cards += nodeset((folder / "operating_point.txt").read_text())

    # bracket the tolerance from where the baseline reaches the threshold at DC
    ceiling = ikrum / 2
    name = f"code{code}_sweep"
    try:
        simulate(folder, name, cards, SWEEP.format(high=f"{ceiling:.6g}", step=f"{ceiling / SWEEP_POINTS:.6g}", name=name))
        top, first = firing(read_wrdata(folder / f"{name}.txt"), vdd)
        if top is None:
            print(f"code {code}: out stays low up to {ceiling * 1e9:g} nA at DC")
        else:
            print(f"code {code}: out rests high from {top * 1e9:.3f} nA at DC")
    except MeasureError as error:
        print(f"note: code {code}: no DC sweep ({error}), so the bracket is the whole range")
        top, first = None, None

    # search the trials from just under that level
    if top is None:
        top = ceiling
    trials = []

    def passes(level):
        name = f"code{code}_trial{len(trials)}"
        trials.append(level)
        control = TRIAL.format(window=window_clear(), half=vdd / 2, empty_start=EMPTY[0], stop=STOP, name=name)
        log = simulate(folder, name, f"{cards}.param leakage={level:.6g}\n", control)
        waves = read_wrdata(folder / f"{name}.txt")
        rest = value_at(waves[next(iter(waves))], column(waves, "amp_out") - column(waves, "vref"), HITS[0])
        if ENDED.search(log):
            print(f"trial: code {code} leakage {level * 1e9:.4f} nA rest {rest * 1e3:.2f} mV "
                  f"ended by {ended(waves, vdd)} fail")
            return False
        hits, empty, passed, rest = judge(waves, vdd)
        print(f"trial: code {code} leakage {level * 1e9:.4f} nA rest {rest * 1e3:.2f} mV "
              f"hits {hits} empty {empty} {'pass' if passed else 'fail'}")
        return passed

    return search(passes, top, first, ceiling=ceiling)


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
