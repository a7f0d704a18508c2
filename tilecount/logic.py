"""Runs the Icarus benches of the threshold-search logic"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .waves import MeasureError, run

RTL = Path("rtl/trim_search.sv")
BENCHES = Path("tests/logic")
PIXEL = BENCHES / "pixel.sv"
SECONDS = 120
SHOWN = 10

# bench top: the figure of its final line, and the count that shows it ran
TOPS = {"trim_search_tb": ("failures", "searches"), "reset_tb": ("reset_unknowns", "checks")}


def judge(log, figure, count):
    """(figure, count) of a finished bench log, or MeasureError for a log that shows no verdict.

    The last line must be 'figure = N', and the log must show that some cases ran. In the search
    bench each failure has a FAIL line, so their number must agree with the figure.
    """
    lines = [line.strip() for line in log.split("\n") if line.strip()]
    if not lines:
        raise MeasureError("the bench printed nothing")
    found = re.fullmatch(rf"{figure} = (\d+)", lines[-1])
    if not found:
        shown = [line for line in lines if line.startswith(figure)]
        if shown:
            raise MeasureError(f"garbled or misplaced final line {shown[-1][:60]!r}")
        raise MeasureError(f"the bench did not finish: no final line '{figure} = N' (last line {lines[-1][:60]!r})")
    if sum(line.startswith(f"{figure} ") or line.startswith(f"{figure}=") for line in lines) != 1:
        raise MeasureError(f"{figure} is printed more than once")
    value = int(found[1])

    ran = [line for line in lines if line.startswith(f"{count}:")]
    if len(ran) != 1 or not re.fullmatch(rf"{count}: \d+", ran[0]):
        raise MeasureError(f"no single line '{count}: N' in the log")
    number = int(ran[0].split()[1])
    if number < 1:
        raise MeasureError(f"the bench ran no {count}")

    failed = sum(line.startswith("FAIL ") for line in lines)
    if figure == "failures" and failed != value:
        raise MeasureError(f"{failed} FAIL lines, but {figure} = {value}")
    return value, number


def simulate(folder, top):
    """Compile and run one bench in folder; what it printed. Messages of vvp on stderr go to the log only."""
    files = [RTL, PIXEL, BENCHES / f"{top}.sv"]
    for path in files:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file (start in the project's root)")
    program = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, files)],
                               capture_output=True, text=True, timeout=SECONDS)
        (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise MeasureError(f"iverilog exited with {built.returncode}; see {folder}/{top}.compile.log")
        done = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{top} did not finish in {SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp exited with {done.returncode}; see {log}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not installed")
    print(f"search logic {RTL}, benches in {BENCHES}, logs in {folder}", flush=True)

    # run both benches before printing a figure
    found = {}
    for top, (figure, count) in TOPS.items():
        print(f"compiling and running {top}", flush=True)
        log = simulate(folder, top)
        value, number = judge(log, figure, count)
        print(f"{top}: {number} {count}, {value} {figure.replace('_', ' ')}", flush=True)
        for line in [line for line in log.split("\n") if line.startswith(("FAIL ", "UNKNOWN "))][:SHOWN]:
            print(f"  {line}", flush=True)
        found[figure] = value

    for figure, value in found.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    run(main, "logic bench failed")
