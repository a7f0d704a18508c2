"""Sums the integrated output noise of the main devices of a .noise run"""

import argparse
import math
import os
import re
from pathlib import Path

from .waves import MeasureError, run

LINE = re.compile(r"^onoise_total_n\.(\S+)\.([^.=]+?) = (\S+)$")


def device_noise(text):
    """{device path: integrated output noise in V rms} from ngspice's 'print all' of the noise2 plot."""
    # A device's total is its shortest entry; its parts carry a suffix (_flicker, " thermal noise").
    found, leaves = {}, {}
    for line in text.split("\n"):
        match = LINE.match(line.strip())
        if match:
            path, leaf = match[1], match[2]
            try:
                value = float(match[3])
            except ValueError:
                raise MeasureError(f"unparsed noise line {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"noise of {path} is {match[3]}")
            if path not in leaves or len(leaf) < len(leaves[path]):
                found[path], leaves[path] = value, leaf
    if not found:
        raise MeasureError("no device totals (onoise_total_n.*) in the noise listing")
    return found


def total_noise(text):
    """The integrated output noise, onoise_total, in V rms."""
    match = re.search(r"(?m)^onoise_total = (\S+)$", text)
    if not match:
        raise MeasureError("no onoise_total in the noise listing")
    value = float(match[1])
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"onoise_total is {match[1]}")
    return value


def grouped(devices, groups, total):
    """Noise of each group in V rms. A group lists device paths, and a path that ends in a dot
    stands for every device under it.

    ngspice's per-device totals of the noise summary do not add up to onoise_total (about ten
    times too much power in the runs tried here), so each device keeps its share of the power
    and the shares are scaled to onoise_total.
    """
    power = sum(value ** 2 for value in devices.values())
    totals = {}
    for name, prefixes in groups.items():
        members = [value for path, value in devices.items()
                   if any(path == prefix or prefix.endswith(".") and path.startswith(prefix) for prefix in prefixes)]
        if not members:
            raise MeasureError(f"no device of group {name} ({', '.join(prefixes)}) in the noise listing")
        totals[name] = total * math.sqrt(sum(value ** 2 for value in members) / power)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.noise_parts")
    parser.add_argument("--file", default="noise_parts.txt")
    parser.add_argument("--group", nargs=2, action="append", default=[], metavar=("NAME", "PREFIXES"),
                        help="a group name and its comma-separated device paths (a path ending in . takes a subtree)")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file
    if not path.is_file():
        raise MeasureError(f"{path}: no noise listing")
    text = path.read_text()
    devices, total = device_noise(text), total_noise(text)
    print(f"noise listing: {len(devices)} devices, {total * 1e6:.1f} uV rms in all")
    groups = {name: prefixes.split(",") for name, prefixes in args.group}
    for name, value in grouped(devices, groups, total).items():
        print(f"noise_{name}_uv = {value * 1e6:.3f}")


if __name__ == "__main__":
    run(main)
