"""Settling and stray pulses after a change of the Krummenacher setting"""

import argparse
import os
from pathlib import Path

import numpy as np

from .pulses import column, starts_high
from .waves import MeasureError, count_in_windows, read_wrdata, rising_edges, run, value_at


def settling_time(time, offset, start, stop, band):
    """Time after start from which offset stays within band until stop.

    This is the last time at which the offset leaves the band, interpolated on the band's edge. An
    offset that never leaves gives 0, and one still outside at stop gives stop - start.
    """
    time, offset = np.asarray(time, float), np.asarray(offset, float)
    if time.shape != offset.shape or not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the phase {start:g} s to {stop:g} s does not lie inside the run")
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        raise MeasureError(f"fewer than two points between {start:g} s and {stop:g} s")
    outside = index[np.abs(offset[index]) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == index[-1]:
        return stop - start

    # interpolate the return through the edge that was crossed
    edge = band if offset[last] > 0 else -band
    fraction = (edge - offset[last]) / (offset[last + 1] - offset[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def phase(time, offset, out, level, start, stop, band, window):
    """Settling time, the pulses in the window of the given length that starts there, and the
    pulses between the step and the settling time.

    A window that starts with out high counts as one pulse. A window that would run past stop is cut
    there, which happens only when the phase has not settled well within its length.
    """
    settle = settling_time(time, offset, start, stop, band)
    span = (start + settle, min(start + settle + window, stop))
    if span[1] - span[0] < window * (1 - 1e-9):
        print(f"note: the empty window after {start * 1e6:g} us is cut to {(span[1] - span[0]) * 1e6:.2f} us")
    edges = rising_edges(time, out, level)
    end = float(time[-1])
    count, = count_in_windows(edges, [span], end)
    busy, = starts_high(time, out, [span], level)
    early, = count_in_windows(edges, [(start, span[0])], end) if settle > 0 else (0,)
    return settle, count + int(busy), early


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.switching")
    parser.add_argument("--file", default="switching.txt", help="wrdata file in the run folder")
    parser.add_argument("--up", type=float, required=True, help="start of the step to the high-rate setting, s")
    parser.add_argument("--down", type=float, required=True, help="start of the step back, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the run, s")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band of amp_out around vref, V")
    parser.add_argument("--window", type=float, default=10e-6, help="length of the empty window, s")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    if not 0 < args.up < args.down < args.stop:
        raise MeasureError("the steps must come in the order up, down, stop")
    waves = read_wrdata(folder / args.file)
    time = waves[next(iter(waves))]
    if "v(out)" not in waves:
        raise MeasureError("no wave of out in the file")
    if time[-1] < args.stop * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.2f} us, before {args.stop * 1e6:g} us")
    offset = column(waves, "amp_out") - column(waves, "vref")
    out = waves["v(out)"]

    # check the start at the standard setting
    before = value_at(time, offset, args.up)
    print(f"start_offset_mv = {before * 1e3:.4f}")
    if abs(before) > args.band:
        raise MeasureError(f"amp_out is {before * 1e3:.2f} mV from vref before the first step: the channel had not settled")

    # measure each direction up to the next step or the end
    for name, start, stop in (("up", args.up, args.down), ("down", args.down, args.stop)):
        settle, count, early = phase(time, offset, out, vdd / 2, start, stop, args.band, args.window)
        span = (time >= start) & (time <= stop)
        print(f"{name}: amp_out - vref from {np.min(offset[span]) * 1e3:.2f} mV to {np.max(offset[span]) * 1e3:.2f} mV")
        print(f"{name}_settle_us = {settle * 1e6:.4f}")
        print(f"{name}_pulses = {count}")
        print(f"{name}_early_pulses = {early}")


if __name__ == "__main__":
    run(main)
