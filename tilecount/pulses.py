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


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.pulses")
    parser.add_argument("--file", default="pulses.txt", help="wrdata file in the run folder")
    parser.add_argument("--hits", nargs=3, type=float, metavar=("START", "PERIOD", "COUNT"),
                        help="hit windows: each must hold exactly one pulse")
    parser.add_argument("--empty", nargs=3, type=float, metavar=("START", "PERIOD", "COUNT"),
                        help="empty windows: pulses in them are counted")
    parser.add_argument("--window", nargs=3, action="append", default=[], metavar=("NAME", "START", "STOP"),
                        help="a named window whose pulses are printed as NAME")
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

    if args.hits:
        start, period, count = args.hits
        counts = count_in_windows(edges, windows(start, period, int(count)), end)
        print(f"hit windows: {counts}")
        print(f"hits_once = {sum(number == 1 for number in counts)}")
    if args.empty:
        start, period, count = args.empty
        counts = count_in_windows(edges, windows(start, period, int(count)), end)
        print(f"empty windows: {counts}")
        print(f"empty_pulses = {sum(counts)}")
    for name, start, stop in args.window:
        count, = count_in_windows(edges, [(float(start), float(stop))], end)
        print(f"{name} = {count}")


if __name__ == "__main__":
    run(main)
