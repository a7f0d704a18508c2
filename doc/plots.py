"""Datasheet plots

Draws the datasheet's curves from the spec folders of sign-off runs (each holding values.csv and
a folder of runs for each bench) and from the dead-time runs of `make deadtime`, and writes them
to doc/plots.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tilecount.waves import MeasureError, read_wrdata  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_70C_1v08", "ss_m20C_1v08", "ff_m20C_1v32")
LABELS = {"tt_27C_1v20": "tt 27 C 1.20 V", "ss_70C_1v08": "ss 70 C 1.08 V",
          "ss_m20C_1v08": "ss -20 C 1.08 V", "ff_m20C_1v32": "ff -20 C 1.32 V"}
CHARGES = (27800, 55600, 83400)
FIRST_HIT = 60e-6


def find(specs, pattern):
    """Paths that match pattern in the spec folders, in order."""
    found = [path for spec in specs for path in sorted(spec.glob(pattern))]
    if not found:
        raise MeasureError(f"no {pattern} in {', '.join(map(str, specs))}")
    return found


def row_value(specs, name, corner):
    """The value of one row at a corner from the first values.csv that has it."""
    for values in find(specs, "values.csv"):
        with open(values) as handle:
            for row in csv.DictReader(handle):
                if row.get("row") == name and row.get("where") == corner:
                    return float(row["value"])
    raise MeasureError(f"no row {name} at {corner} in any values.csv")


def save(out, name, xlabel, ylabel, title, grid=True):
    """Label, finish and write the current figure."""
    if xlabel:
        plt.xlabel(xlabel)
    plt.ylabel(ylabel)
    plt.title(title)
    plt.legend(fontsize=7)
    if grid:
        plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / name, dpi=110)
    plt.close()
    print(f"wrote {name}")


def pulse_shape(specs, out):
    """amp_out above vref around the first 3500 e- hit of the hits bench at each corner."""
    plt.figure(figsize=(5, 3.2))
    for corner in CORNERS:
        waves = read_wrdata(find(specs, f"hits/{corner}/pulses.txt")[0])
        time = waves["time"] - FIRST_HIT
        amp = (waves["amp_out"] - waves["v(vref)"]) * 1e3
        keep = (time > -0.1e-6) & (time < 1.5e-6)
        plt.plot(time[keep] * 1e6, amp[keep], label=LABELS[corner])
    save(out, "pulse_shape.png", "time after the hit (us)", "amp_out - vref (mV)", "3500 e- detector hit, extracted core")


def sample_thresholds(folder):
    """Model-pixel thresholds (injected e-) at every code, from one pixels run's sweep log."""
    log = (folder / "sweep.log").read_text()
    found = {}
    for code in range(16):
        match = re.search(rf"(?m)^threshold_code{code}_e = (\S+)", log)
        if not match:
            raise MeasureError(f"{folder}/sweep.log: no threshold at code {code}")
        found[code] = float(match[1])
    return np.array([found[code] for code in range(16)])


def threshold_code(specs, out):
    """Mean and spread of the model pixels' thresholds against code at each corner."""
    plt.figure(figsize=(5, 3.2))
    codes = np.arange(16)
    for corner in CORNERS:
        folders = find(specs, f"pixels/{corner}_sample_*")
        table = np.array([sample_thresholds(folder) for folder in folders])
        line, = plt.plot(codes, table.mean(axis=0), label=f"{LABELS[corner]} ({len(folders)} pixels)")
        plt.fill_between(codes, table.min(axis=0), table.max(axis=0), color=line.get_color(), alpha=0.15)
    plt.axhline(1500, color="k", lw=0.8, ls="--")
    save(out, "threshold_code.png", "trim code", "injected threshold (e-)", "model pixels: mean and range")


def enc_corner(specs, out):
    """ENC at each corner with the limit and the stretch."""
    values = [row_value(specs, "enc", corner) for corner in CORNERS]
    plt.figure(figsize=(5, 3.2))
    plt.bar([LABELS[corner] for corner in CORNERS], values, color="tab:blue")
    plt.axhline(250, color="tab:red", lw=1, label="limit 250 e-")
    plt.axhline(150, color="tab:orange", lw=1, ls="--", label="stretch 150 e-")
    plt.xticks(fontsize=7)
    save(out, "enc_corner.png", None, "ENC (e- rms)", "ENC, 250 fF detector, extracted core (estimate)", grid=False)


def dead_times(path):
    """Dead times in us after each large charge, from one make deadtime log."""
    text = path.read_text()
    times = []
    for charge in CHARGES:
        match = re.search(rf"dead_time_{charge}e_ns=(\S+?)[,\s]", text + " ")
        if not match:
            raise MeasureError(f"{path}: no dead time after {charge} e-")
        times.append(float(match[1]) / 1e3)
    return times


def dead_time(deadtime, out):
    """Dead time after large hits against their charge at both settings, from the make deadtime logs."""
    plt.figure(figsize=(5, 3.2))
    for number, corner in enumerate(CORNERS):
        color = f"C{number}"
        plt.plot(np.array(CHARGES) / 1e3, dead_times(deadtime / f"{corner}.txt"), "o-", color=color,
                 label=f"{LABELS[corner]}, 16 nA")
        plt.plot(np.array(CHARGES) / 1e3, dead_times(deadtime / "high_rate" / f"{corner}.txt"), "s--", color=color,
                 label=f"{LABELS[corner]}, 64 nA")
    save(out, "dead_time.png", "hit (1000 e-)", "dead time (us)", "first 3500 e- hit that counts after a large hit")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--spec", type=Path, action="append", required=True, help="spec folder of a sign-off run")
    parser.add_argument("--deadtime", type=Path, required=True, help="folder of the runs of make deadtime")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"), help="folder for the PNG files")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        pulse_shape(args.spec, args.out)
        threshold_code(args.spec, args.out)
        enc_corner(args.spec, args.out)
        dead_time(args.deadtime, args.out)
    except (MeasureError, OSError) as error:
        sys.exit(f"plots failed: {error}")


if __name__ == "__main__":
    main()
