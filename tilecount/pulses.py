"""Counts comparator pulses in the windows of a counting bench"""

import argparse
import os
from pathlib import Path

from .waves import MeasureError, count_in_windows, read_wrdata, rising_edges, run, value_at, windows


def column(waves, net):
    """The wave of a net written as NET, v(NET) or v(xdut.xcore.NET)."""
    for name in (net, f"v({net})", f"v(xdut.xcore.{net})"):
        if name in waves:
            return waves[name]
    raise MeasureError(f"no wave of {net} in the file")


def starts_high(time, out, spans, level):
    """For each window, whether out is already high at its start. A comparator that rests high
    gives a rising edge on each hit's return too, so such a window is no clean count."""
    return [value_at(time, out, start) >= level for start, _ in spans]


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.pulses")
    parser.add_argument("--file", default="pulses.txt", help="wrdata file in the run folder")
    parser.add_argument("--hits", nargs=3, type=float, metavar=("START", "PERIOD", "COUNT"),
                        help="hit windows: each must hold exactly one pulse")
    parser.add_argument("--empty", nargs=3, type=float, metavar=("START", "PERIOD", "COUNT"),
                        help="empty windows: pulses in them are counted")
    parser.add_argument("--window", nargs=3, action="append", default=[], metavar=("NAME", "START", "STOP"),
                        help="a named window whose pulses are printed as NAME")
    parser.add_argument("--edges", nargs=3, action="append", default=[], metavar=("NAME", "START", "STOP"),
                        help="a named window whose rising edges alone are printed as NAME")
    parser.add_argument("--settled", nargs=2, metavar=("TIME", "VOLTS"), type=float,
                        help="fail unless amp_out is within VOLTS of vref at TIME")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_wrdata(folder / args.file)
    time = waves[next(iter(waves))]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if "v(out)" not in waves or not vdd > 0:
        raise MeasureError("need v(out) in the waveform file and SIGNOFF_VDD")
    edges = rising_edges(time, waves["v(out)"], vdd / 2)
    end = float(time[-1])
    print(f"pulses: {len(edges)} rising edges of out in {end * 1e6:.1f} us")

    # check the baseline before the first hit
    if args.settled:
        when, tolerance = args.settled
        offset = value_at(time, column(waves, "amp_out"), when) - value_at(time, column(waves, "vref"), when)
        print(f"settle_offset_mv = {offset * 1e3:.4f}")
        if abs(offset) > tolerance:
            raise MeasureError(f"amp_out is {offset * 1e3:.2f} mV from vref at {when * 1e6:g} us, "
                               f"beyond {tolerance * 1e3:g} mV: the channel had not settled")

    # count the windows; one that starts with out high counts as a pulse that is not its own
    out = waves["v(out)"]
    if args.hits:
        start, period, count = args.hits
        spans = windows(start, period, int(count))
        counts = count_in_windows(edges, spans, end)
        high = starts_high(time, out, spans, vdd / 2)
        print(f"hit windows: {counts}, starting high: {sum(high)}")
        print(f"hits_once = {sum(number == 1 and not busy for number, busy in zip(counts, high))}")
    if args.empty:
        start, period, count = args.empty
        spans = windows(start, period, int(count))
        counts = count_in_windows(edges, spans, end)
        high = starts_high(time, out, spans, vdd / 2)
        print(f"empty windows: {counts}, starting high: {sum(high)}")
        print(f"empty_pulses = {sum(counts) + sum(high)}")
    for name, start, stop in args.window:
        span = (float(start), float(stop))
        count, = count_in_windows(edges, [span], end)
        busy, = starts_high(time, out, [span], vdd / 2)
        print(f"{name} = {count + busy}")

    # count only the pulses that start inside a window; out still high from an earlier hit adds none
    for name, start, stop in args.edges:
        count, = count_in_windows(edges, [(float(start), float(stop))], end)
        print(f"{name} = {count}")


if __name__ == "__main__":
    run(main)
