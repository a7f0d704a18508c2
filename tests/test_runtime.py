"""Core-minutes from the file times of run folders"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tilecount.runtime import read_runs, report
from tilecount.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
START = 1_700_000_000


def run_folder(path, *seconds):
    """A run folder with one file for each time, in seconds after START."""
    path.mkdir(parents=True)
    for number, second in enumerate(seconds):
        file = path / f"file{number}"
        file.write_text("x")
        os.utime(file, (START + second, START + second))
    return path


@pytest.fixture
def signoff(tmp_path):
    """Two configurations: samples, a crossing, a fault with a nested run and a clean log."""
    root = tmp_path / "signoff"
    spec = root / "tilecount" / "spec"
    run_folder(spec / "trim" / "tt_27C_1v20_sample_1", 0, 60, 600)
    run_folder(spec / "trim" / "tt_27C_1v20_sample_2", 30, 450)
    run_folder(spec / "noisy" / "ss_70C_1v08", 100, 220)
    run_folder(spec / "hits" / "ff_m20C_1v32_temp_70_vdd_1.08", 0, 90)
    (spec / "table.md").write_text("| row |\n")
    faults = root / "tilecount" / "faults"
    run_folder(faults / "comparator_on_vth", 0)
    run_folder(faults / "comparator_on_vth" / "spec" / "model" / "tt_27C_1v20", 300)
    (faults / "clean-0a1b2c3d.log").write_text("log\n")
    run_folder(root / "csa" / "spec" / "csa_ac" / "tt_27C_1v20", 10, 40)
    return root


def test_spans_of_each_run(signoff):
    print("reading a made-up tree of two configurations")
    runs = {(one.configuration, one.bench, one.corner, one.sample): one.minutes for one in read_runs(signoff)}
    assert runs == pytest.approx({
        ("csa", "csa_ac", "tt_27C_1v20", "-"): 0.5,
        ("tilecount", "trim", "tt_27C_1v20", "1"): 10.0,
        ("tilecount", "trim", "tt_27C_1v20", "2"): 7.0,
        ("tilecount", "noisy", "ss_70C_1v08", "-"): 2.0,
        ("tilecount", "hits", "ff_m20C_1v32_temp_70_vdd_1.08", "-"): 1.5,
        ("tilecount", "fault comparator_on_vth", "-", "-"): 5.0,
    })


def test_report_sums_and_ranks(signoff, capsys):
    report(signoff, read_runs(signoff), 2)
    lines = capsys.readouterr().out.split("\n")
    assert any("spans of file times" in line for line in lines)
    assert "csa 1 0.50" in [" ".join(line.split()) for line in lines]
    assert "tilecount 5 25.50" in [" ".join(line.split()) for line in lines]
    assert "total 6 26.00" in [" ".join(line.split()) for line in lines]
    benches = lines.index("2 longest benches")
    assert lines[benches + 2].split() == ["tilecount", "trim", "2", "17.00"]
    assert lines[benches + 3].split() == ["tilecount", "fault", "comparator_on_vth", "1", "5.00"]
    single = lines.index("2 longest single runs")
    assert lines[single + 2].split() == ["tilecount", "trim", "tt_27C_1v20", "1", "10.00"]
    assert lines[single + 3].split() == ["tilecount", "trim", "tt_27C_1v20", "2", "7.00"]


def test_command_line(signoff):
    print("running python3 -m tilecount.runtime on the made-up tree")
    done = subprocess.run([sys.executable, "-m", "tilecount.runtime", str(signoff)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "total" in done.stdout


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "tilecount.runtime", str(tmp_path / "absent")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such folder" in done.stderr


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no configuration folder"):
        read_runs(tmp_path)
    (tmp_path / "tilecount" / "spec").mkdir(parents=True)
    (tmp_path / "tilecount" / "spec" / "table.md").write_text("| row |\n")
    with pytest.raises(MeasureError, match="no run folder"):
        read_runs(tmp_path)


def test_file_in_place_of_a_run_folder_fails(signoff):
    (signoff / "tilecount" / "spec" / "noisy" / "stray.txt").write_text("x\n")
    with pytest.raises(MeasureError, match="expected a run folder"):
        read_runs(signoff)


def test_empty_run_folder_fails(signoff):
    (signoff / "csa" / "spec" / "csa_ac" / "ss_70C_1v08").mkdir()
    with pytest.raises(MeasureError, match="without files"):
        read_runs(signoff)


def test_empty_bench_folder_fails(signoff):
    (signoff / "csa" / "spec" / "csa_tran").mkdir()
    with pytest.raises(MeasureError, match="without run folders"):
        read_runs(signoff)


def test_file_in_place_of_a_configuration_fails(signoff):
    (signoff / "report.json").write_text("{}\n")
    with pytest.raises(MeasureError, match="expected a configuration folder"):
        read_runs(signoff)


def test_unreadable_folder_fails(signoff, monkeypatch):
    # Stand in for a folder without read permission, which root would read anyway.
    def refuse(path):
        raise PermissionError(13, "Permission denied", str(path))

    monkeypatch.setattr("tilecount.runtime.os.scandir", refuse)
    with pytest.raises(MeasureError, match="cannot read .*Permission denied"):
        read_runs(signoff)
