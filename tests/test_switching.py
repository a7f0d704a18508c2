"""Settling after a change of the Krummenacher setting"""

import math

import numpy as np
import pytest

from tilecount import switching
from tilecount.switching import phase, settling_time
from tilecount.waves import MeasureError

STEPS = ["--up", "2e-6", "--down", "52e-6", "--stop", "102e-6"]


def figures(printed):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.split("\n") if " = " in line)}


def test_last_exit_from_the_band_of_either_sign():
    time = np.arange(0.0, 11.0)
    offset = np.array([0, 3, 0, -3, -0.5, 0, 0, 2, 0, 0, 0]) * 1e-3
    assert settling_time(time, offset, 0.0, 10.0, 1e-3) == pytest.approx(7.5)
    assert settling_time(time, -offset, 0.0, 10.0, 1e-3) == pytest.approx(7.5)
    assert settling_time(time, offset, 0.0, 6.0, 1e-3) == pytest.approx(3.8)


def test_time_counts_from_the_step():
    time = np.arange(0.0, 11.0)
    offset = np.array([0, 0, 0, 0, 4, 0, 0, 0, 0, 0, 0]) * 1e-3
    assert settling_time(time, offset, 2.0, 10.0, 1e-3) == pytest.approx(4.75 - 2)


def test_never_outside_and_never_back():
    time = np.arange(0.0, 11.0)
    assert settling_time(time, np.full(11, 0.9e-3), 0.0, 10.0, 1e-3) == 0.0
    assert settling_time(time, np.full(11, 1.1e-3), 2.0, 10.0, 1e-3) == 8.0


def test_phase_outside_the_run_fails():
    time = np.arange(0.0, 11.0)
    with pytest.raises(MeasureError, match="inside the run"):
        settling_time(time, np.zeros(11), 2.0, 12.0, 1e-3)


def test_window_that_starts_high_counts_one():
    time = np.arange(0.0, 31.0)
    offset = np.where(time < 5, 5e-3, 0.0)
    out = np.where((time > 3) & (time < 7), 1.2, 0.0)
    settle, count, early = phase(time, offset, out, 0.6, 0.0, 30.0, 1e-3, 10.0)
    assert settle == pytest.approx(4.8)
    assert (count, early) == (1, 1)


def test_known_steps(wave_cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    switching.main(["--file", "switching_steps.txt"] + STEPS)
    found = figures(capsys.readouterr().out)
    assert found["start_offset_mv"] == pytest.approx(0.3)
    assert found["up_settle_us"] == pytest.approx(2 * math.log(50 / 1.3), abs=0.01)
    assert found["down_settle_us"] == pytest.approx(4 * math.log(400 / 0.7), abs=0.01)
    assert (found["up_pulses"], found["up_early_pulses"]) == (0, 0)
    assert (found["down_pulses"], found["down_early_pulses"]) == (1, 1)


def test_phase_that_never_settles_gives_its_length(wave_cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    switching.main(["--file", "switching_unsettled.txt"] + STEPS)
    printed = capsys.readouterr().out
    found = figures(printed)
    assert found["down_settle_us"] == pytest.approx(50)
    assert found["up_pulses"] == 1
    assert found["up_early_pulses"] == 1
    assert "is cut" in printed


def test_wider_band_settles_sooner(wave_cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    switching.main(["--file", "switching_steps.txt", "--band", "2e-3"] + STEPS)
    found = figures(capsys.readouterr().out)
    assert found["up_settle_us"] == pytest.approx(2 * math.log(50 / 2.3), abs=0.01)


def test_run_that_stopped_early_fails(wave_cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="before 102 us"):
        switching.main(["--file", "switching_short.txt"] + STEPS)


def test_unsettled_start_fails(wave_cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="had not settled"):
        switching.main(["--file", "switching_steps.txt", "--band", "0.2e-3"] + STEPS)


def test_garbled_and_missing_files_fail(wave_cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="unparsed|finite"):
        switching.main(["--file", "pulses_garbled.txt"] + STEPS)
    with pytest.raises(MeasureError, match="no such"):
        switching.main(["--file", "absent.txt"] + STEPS)


def test_missing_amp_out_fails(wave_cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(wave_cases))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="amp_out"):
        switching.main(["--file", "switching_no_amp.txt"] + STEPS)
