"""Table and plot of the rate runs"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, run

DEAD_TIME = 0.1e-6
FIGURES = ("count_ratio", "ideal_ratio", "baseline_mv")
LINE = re.compile(r"^rate_(\d+)khz (\S+) ikrum=(\S+): (.*)$")


def read_log(path):
    """rate (Hz), ikrum (A), corner and figures from the log of one signoff sim run."""
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = dict(pair.split("=", 1) for pair in match[4].split(", ") if "=" in pair)
        try:
            values = {name: float(figures[name]) for name in FIGURES}
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: figures missing or unparsed in {line[:80]!r}") from None
        return {"rate": float(match[1]) * 1e3, "corner": match[2], "ikrum": float(match[3]), **values}
    raise MeasureError(f"{path}: no figure line; the run stopped or its post script failed")


def write_table(rows, path):
    lines = ["| Rate (MHz) | ikrum (nA) | Corner | Count ratio | Ideal ratio | Baseline (mV) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['rate'] / 1e6:g} | {row['ikrum'] * 1e9:g} | {row['corner']} | "
                     f"{row['count_ratio']:.3f} | {row['ideal_ratio']:.3f} | {row['baseline_mv']:.1f} |")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def plot(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.figure(figsize=(5.5, 3.8))
    rate = np.linspace(0, 2.1e6, 200)
    plt.plot(rate / 1e6, 1 / (1 + rate * DEAD_TIME), "k-", lw=1, label="ideal, 0.1 us non-paralyzable")

    # draw one line for each setting and corner
    styles = {"tt_27C_1v20": "-", "ss_70C_1v08": "--"}
    colours = {}
    for ikrum, corner in sorted({(row["ikrum"], row["corner"]) for row in rows},
                                key=lambda pair: (pair[0], pair[1] != "tt_27C_1v20", pair[1])):
        points = sorted((row["rate"], row["count_ratio"]) for row in rows
                        if row["ikrum"] == ikrum and row["corner"] == corner)
        colour = colours.setdefault(ikrum, f"C{len(colours)}")
        plt.plot([p[0] / 1e6 for p in points], [p[1] for p in points], marker="o", ms=4,
                 ls=styles.get(corner, ":"), color=colour, label=f"ikrum {ikrum * 1e9:g} nA, {corner}")

    # mark the ideal counter on the streams themselves
    ideal = sorted({(row["rate"], row["ideal_ratio"]) for row in rows})
    plt.plot([p[0] / 1e6 for p in ideal], [p[1] for p in ideal], "kx", ms=5, label="ideal, on the streams (hits 20 ns apart joined)")

    plt.xlabel("hit rate (MHz)")
    plt.ylabel("count ratio")
    plt.ylim(0, 1.05)
    plt.title("count ratio on 60 MeV-like streams", fontsize=9)
    plt.grid(alpha=0.3)
    plt.legend(fontsize=7)
    plt.tight_layout()
    plt.savefig(path, dpi=100)
    plt.close()
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tilecount.rate_table")
    parser.add_argument("runs", help="folder of the run logs (NAME.txt)")
    parser.add_argument("--out", default="build/rate", help="folder for the table and plot")
    args = parser.parse_args(argv)
    logs = sorted(Path(args.runs).glob("*.txt"))
    if not logs:
        raise MeasureError(f"no run logs in {args.runs}")

    # read every log, and fail at the end if one had no figures
    rows, failed = [], []
    for log in logs:
        try:
            rows.append(read_log(log))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            failed.append(log.name)
    if not rows:
        raise MeasureError("no run gave figures")
    rows.sort(key=lambda row: (row["ikrum"], row["corner"] != "tt_27C_1v20", row["corner"], row["rate"]))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_table(rows, out / "rate_table.md")
    plot(rows, out / "count_ratio.png")
    if failed:
        raise MeasureError(f"{len(failed)} of {len(logs)} runs gave no figures: {', '.join(failed)}")


if __name__ == "__main__":
    run(main)
