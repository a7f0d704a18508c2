"""Every deck runs the row's settings"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from tilecount import waves
from tilecount.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# the deck each command builds its circuits on
COMMAND_DECKS = {
    "trim": "benches/trim_search.sp",
    "model": "benches/model/amplifier.sp",
    "pixels": "benches/trim_search.sp",
    "leakage": "benches/leakage.sp",
}

# keys that signoff sets outside the parameters (.temp)
OUTSIDE = {"temp"}


def run_ngspice(folder, text):
    deck = folder / "deck.cir"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


@pytest.fixture
def row_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt ikrum=6.4e-08 gap=3e-07\n.temp 27\n.param vdd=1.2\n.param ikrum=6.4e-08\n.param gap=3e-07\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    fixture = tmp_path / "fixture.inc"
    fixture.write_text(".param ikrum=16n\n.param gap=1u\nbkrum ikrum 0 i={ikrum}\nrkrum ikrum 0 1meg\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, fixture


def test_circuit_runs_the_rows_settings_over_the_fixture(tmp_path, row_files):
    header, fixture = row_files
    log = run_ngspice(tmp_path, waves.circuit("settings", f".include {fixture}\n", header) + ".end\n")
    print("\n".join(line for line in log.split("\n") if line.startswith("ran ")))
    waves.check_settings(log, header)


def test_a_deck_whose_fixture_comes_last_fails(tmp_path, row_files):
    header, fixture = row_files
    text = waves.circuit("settings", "", header) + f".include {fixture}\n.end\n"
    log = run_ngspice(tmp_path, text)
    with pytest.raises(MeasureError, match="(?i)ran ikrum = 1.6e-08, not the row's 6.4e-08"):
        waves.check_settings(log, header)


def test_a_log_without_the_settings_fails(row_files):
    header, _ = row_files
    with pytest.raises(MeasureError, match="did not print the vdd"):
        waves.check_settings("ran ikrum 6.4e-08\nran gap 3e-07\n", header)


def test_a_header_without_vdd_or_with_a_garbled_parameter_fails(tmp_path):
    for text, message in ((".param ikrum=1n\n", "no vdd"), (".param vdd=1.2 ikrum\n", "unparsed")):
        header = tmp_path / "header.spice"
        header.write_text(text)
        with pytest.raises(MeasureError, match=message):
            waves.settings(header)


def closure(path, seen=None):
    """Text of a deck and of every file it includes, relative to the including file."""
    seen = seen if seen is not None else set()
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()
    parts = [text]
    for match in re.finditer(r"(?mi)^\.include\s+(\S+)", text):
        name = match[1]
        if "$" in name:
            continue
        target = (path.parent / name)
        if target.is_file():
            parts.append(closure(target, seen))
    return "\n".join(parts)


def rows():
    found = []
    for config in sorted((ROOT / "signoff").glob("*.toml")) + sorted((ROOT / "benches").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        benches = {bench["name"]: bench for bench in data.get("bench", [])}
        for spec in data.get("spec", []):
            for key in spec.get("at", {}):
                found.append((config.name, spec["name"], spec["figure"].split(".")[0], key, benches))
    return found


@pytest.mark.parametrize("config,row,bench,key,benches", rows(), ids=lambda value: value if isinstance(value, str) else "")
def test_every_key_of_a_rows_at_is_a_parameter_its_deck_uses(config, row, bench, key, benches):
    if key in OUTSIDE:
        return
    if bench in benches and "deck" in benches[bench]:
        deck = ROOT / benches[bench]["deck"]
    elif bench in COMMAND_DECKS:
        deck = ROOT / COMMAND_DECKS[bench]
    elif bench in benches:
        pytest.fail(f"{config}: row {row} sets {key}, and bench {bench} has no deck this test knows")
    else:
        deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        pytest.fail(f"{config}: row {row} runs bench {bench}, whose deck {deck} is missing (make rate writes its decks)")
    text = closure(deck)
    if key != "vdd":
        assert re.search(rf"(?mi)^\.param\b.*\b{re.escape(key)}\s*=", text), f"{deck.name} declares no .param {key}"
    used = [line for line in text.split("\n")
            if not line.lstrip().startswith(("*", ".param", ".csparam")) and re.search(rf"\{{[^}}]*\b{re.escape(key)}\b[^}}]*\}}", line)]
    assert used, f"{deck.name} declares {key} but no element uses it"
