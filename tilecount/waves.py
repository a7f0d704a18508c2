"""Waveform reading and pulse counting"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a window that cannot be measured."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}, the scale (time) under its own name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().split("\n") if not line.startswith("#")]
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} names, or not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return {name: table[:, index] for index, name in enumerate(names)}


def rising_edges(time, voltage, level):
    """Times at which voltage rises through level, interpolated between points."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal arrays of two points or more")
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def windows(start, period, count):
    """count back-to-back windows of length period from start."""
    if period <= 0 or count < 1:
        raise MeasureError("a window needs a positive length and a count of one or more")
    return [(start + k * period, start + (k + 1) * period) for k in range(count)]


def count_in_windows(edges, spans, end_of_run):
    """Number of edges in each (start, stop) span. A span beyond the run cannot be counted."""
    edges = np.asarray(edges, float)
    counts = []
    for start, stop in spans:
        if stop > end_of_run * (1 + 1e-9):
            raise MeasureError(f"window {start:g} s to {stop:g} s ends after the run ({end_of_run:g} s)")
        counts.append(int(np.count_nonzero((edges >= start) & (edges < stop))))
    return counts


def value_at(time, voltage, when):
    """Linear interpolation of voltage at one time inside the run."""
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, voltage))


def ngspice(folder, name, text):
    """Write text as folder/NAME.cir, run ngspice on it in folder, and return its log, which is
    also kept as folder/NAME.log. A non-zero exit fails the run."""
    folder = Path(folder)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder}/{name}.log")
    return log


def settings(header=None):
    """{name: value} of the .param lines of signoff's header: the corner's supply and every key of
    the row's at."""
    path = Path(header or os.environ["SIGNOFF_HEADER"])
    if not path.is_file():
        raise MeasureError(f"{path}: no such header")
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not value:
                raise MeasureError(f"{path}: unparsed parameter {word!r}")
            found[name.lower()] = value
    if "vdd" not in found:
        raise MeasureError(f"{path}: the header sets no vdd")
    return found


def circuit(title, body, header=None):
    """A deck of the corner's header, the netlist of the cells and body.

    The header's parameters are repeated after body, as signoff does for a plain deck, because the
    fixture's defaults that body includes would otherwise override the row's settings. The deck
    then prints the value that each of them took, for check_settings.
    """
    header = header or os.environ["SIGNOFF_HEADER"]
    found = settings(header)
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}"
            f"* the row's settings, over the fixture's defaults\n"
            + "".join(f".param {name}={value}\n" for name, value in found.items())
            + "".join(f".csparam ran_{name}={{{name}}}\n" for name in found)
            + ".control\n" + "".join(f"echo \"ran {name} $&ran_{name}\"\n" for name in found) + ".endc\n")


def check_settings(log, header=None):
    """Fail unless the log shows that the deck ran every parameter of the header at its value."""
    for name, value in settings(header).items():
        ran = re.findall(rf"(?m)^ran {re.escape(name)} (\S+)\s*$", log)
        if not ran:
            raise MeasureError(f"the deck did not print the {name} that it ran")
        try:
            wanted = float(value.strip("{}'\""))
        except ValueError:
            wanted = None
        if wanted is None or not math.isclose(float(ran[-1]), wanted, rel_tol=1e-9, abs_tol=1e-30):
            raise MeasureError(f"the deck ran {name} = {ran[-1]}, not the row's {value}")


def run(main, label="error"):
    """Run a script's main, turning a measurement failure into a message and exit code 1."""
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
