"""Tables of the runs outside CI for the datasheet

Writes one table each into doc/recorded/ from the run folders of make crossed, make deadtime,
make leakage, make supplystep and make rate:

    python3 doc/recorded.py --commit abc1234
    python3 doc/recorded.py --commit abc1234 --only leakage rate
"""

import argparse
import csv
import re
import sys
from pathlib import Path

BUILD = Path("build")
CORNERS = ["tt_27C_1v20", "ss_70C_1v08", "ss_m20C_1v08", "ff_m20C_1v32"]
LABELS = {"tt_27C_1v20": "tt 27 C 1.20 V", "ss_70C_1v08": "ss 70 C 1.08 V", "ss_m20C_1v08": "ss -20 C 1.08 V",
          "ff_m20C_1v32": "ff -20 C 1.32 V", "ff_70C_1.08": "ff 70 C 1.08 V", "ff_70C_1.32": "ff 70 C 1.32 V"}
PASSIVES = {"ss_70C_1v08": "ss", "ff_m20C_1v32": "ff", "ss_m20C_bcs": "ss, res/cap bcs", "ff_70C_wcs": "ff, res/cap wcs",
            "ss_70C_bcs": "ss, res/cap bcs", "ff_m20C_wcs": "ff, res/cap wcs"}
CHARGES = (27800, 55600, 83400)


class Missing(Exception):
    """A run folder, log or figure that the table needs and does not find."""


def values(folder):
    """{row: [values]} of one signoff sim run folder."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path}: no values; the run stopped or did not run")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append(float(record["value"]))
    return found


def figure(text, name, path):
    """One 'name=value' figure of a signoff sim log line."""
    match = re.search(rf"\b{name}=([-0-9.eE+]+)", text)
    if not match:
        raise Missing(f"{path}: no {name}")
    return float(match[1])


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def crossing_label(name):
    """'ss, res/cap bcs, 70 C, 1.08 V' from a folder name such as ss_70C_bcs_temp70_vdd1.08."""
    match = re.fullmatch(r"(.+)_temp(-?\d+)_vdd([0-9.]+)", name)
    if not match or match[1] not in PASSIVES:
        raise Missing(f"unknown crossing {name}")
    return f"{PASSIVES[match[1]]}, {match[2]} C, {match[3]} V"


def one(found, row):
    if row not in found:
        raise Missing(f"no value of {row}")
    return ", ".join(f"{value:g}" for value in found[row])


def crossings(commit):
    root = BUILD / "crossed"
    names = sorted(path.name for path in (root / "hits").iterdir() if path.is_dir())
    rows = []
    for name in names:
        hits, ramp = values(root / "hits" / name), values(root / "hits_ramp1us" / name)
        recovery, recovery15 = values(root / "recovery" / name), values(root / "recovery_code15" / name)
        code0, code15 = values(root / "levels_code0" / name), values(root / "levels_code15" / name)
        trim = values(root / "trim" / name)
        low, high = min(trim["trim_range"]), max(trim["trim_range"])
        rows.append([crossing_label(name),
                     f"{one(hits, 'hits_once')}, {one(hits, 'hits_empty')}",
                     f"{one(ramp, 'hits_once')}, {one(ramp, 'hits_empty')}",
                     f"{one(hits, 'hits_once_high_rate')}, {one(hits, 'hits_empty_high_rate')}",
                     f"{one(recovery, 'recovery_big')}, {one(recovery, 'recovery_next')}",
                     f"{one(recovery15, 'recovery_big')}, {one(recovery15, 'recovery_next')}",
                     f"{one(recovery, 'recovery_big_high_rate')}, {one(recovery, 'recovery_next_high_rate')}",
                     f"{min(code0['headroom']):.1f}", f"{min(code15['headroom']):.1f}", f"{low:.1f} to {high:.1f}"])
    header = ["Crossing", "hits once, empty pulses", "same after a 1 us ramp", "same at 64 nA",
              "27800 e- pulses, next hit 1 us later, code 8", "same at code 15", "same at 64 nA, next hit 300 ns later",
              "least margin code 0 (mV)", "least margin code 15 (mV)", "target code, mean - 3 sigma to mean + 3 sigma"]
    return list_table(f"Crossings (make crossed at commit {commit})", header, rows)


def dead_times(commit):
    root = BUILD / "deadtime"
    places = [*CORNERS, "ff_70C_1.08", "ff_70C_1.32"]
    rows = []
    for folder, setting in ((root, "16 nA"), (root / "high_rate", "64 nA")):
        for charge in CHARGES:
            cells = []
            for place in places:
                path = folder / f"{place}.txt"
                if not path.is_file():
                    raise Missing(f"{path}: no log")
                cells.append(f"{figure(path.read_text(), f'dead_time_{charge}e_ns', path):.0f} ns")
            rows.append([f"{charge} e-, {setting}", *cells])
    return list_table(f"Dead time after a large hit (make deadtime at commit {commit})",
                      ["Large hit, setting", *[LABELS[place] for place in places]], rows)


def leakage(commit):
    root = BUILD / "leakage"
    rows = []
    for code in (8, 0):
        for condition, setting in (("", "16 nA"), (" ikrum=6.4e-08", "64 nA")):
            cells = []
            for corner in CORNERS:
                path = root / f"{corner}.txt"
                if not path.is_file():
                    raise Missing(f"{path}: no log")
                line = next((line for line in path.read_text().splitlines()
                             if line.startswith(f"leakage {corner}{condition}:")), None)
                if line is None:
                    raise Missing(f"{path}: no line of {corner}{condition}")
                if "exited with" in line:
                    cells.append("run stopped")
                    continue
                cells.append(f"{figure(line, f'tolerance_code{code}_na', path):g} nA")
            rows.append([f"code {code}, {setting}", *cells])
    return list_table(f"Largest detector leakage with every 3500 e- hit counted once and no stray pulse "
                      f"(make leakage at commit {commit})", ["Code, setting", *[LABELS[corner] for corner in CORNERS]], rows)


def supply_steps(commit):
    root = BUILD / "supplystep"
    rows = []
    for name, label in (("up", "upward"), ("down", "downward")):
        cells = []
        for corner in CORNERS:
            path = root / f"{corner}.txt"
            if not path.is_file():
                raise Missing(f"{path}: no log")
            cells.append(f"{figure(path.read_text(), f'supply_step_{name}_mv', path):.2f} mV")
        rows.append([label, *cells])
    return list_table(f"Smallest vdd step with a 1 ns edge that gives a pulse (make supplystep at commit {commit})",
                      ["Step", *[LABELS[corner] for corner in CORNERS]], rows)


def rates(commit):
    path = BUILD / "rate" / "rate_table.md"
    if not path.is_file():
        raise Missing(f"{path}: no table; run make rate")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|") and not line.startswith("|---")]
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]

    # add the runs that stopped, which the table leaves out
    for log in sorted((BUILD / "rate" / "runs").glob("*.txt")):
        text = log.read_text()
        if "count_ratio=" in text:
            continue
        match = re.fullmatch(r"rate_(\d+)khz_(\S+)_ikrum(\d+)e-9", log.stem)
        if not match or "ngspice" not in text:
            raise Missing(f"{log}: no figures and no ngspice stop")
        table.append([f"{int(match[1]) / 1e3:g}", match[3], match[2], "run stopped", "-", "-"])
    return list_table(f"Count ratio on 300-hit 60 MeV-like streams (make rate at commit {commit})", table[0], table[1:])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--rate-commit", help="the commit of make rate, when it differs")
    parser.add_argument("--out", type=Path, default=Path("doc/recorded"))
    parser.add_argument("--only", nargs="+", metavar="TABLE", help="write only these tables")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    tables = {"crossings": crossings, "deadtime": dead_times, "leakage": leakage, "supplystep": supply_steps, "rate": rates}
    unknown = set(args.only or ()) - set(tables)
    if unknown:
        sys.exit(f"recorded tables failed: no table named {', '.join(sorted(unknown))}")
    tables = {name: make for name, make in tables.items() if not args.only or name in args.only}
    try:
        texts = {name: make(args.rate_commit if name == "rate" and args.rate_commit else args.commit)
                 for name, make in tables.items()}
    except (Missing, OSError, ValueError) as error:
        sys.exit(f"recorded tables failed: {error}")
    for name, text in texts.items():
        path = args.out / f"{name}.rst"
        commit = args.rate_commit if name == "rate" and args.rate_commit else args.commit
        path.write_text(f".. Generated by doc/recorded.py from the runs of commit {commit} in build/; do not edit.\n\n{text}")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
