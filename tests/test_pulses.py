"""Pulse counting"""

import numpy as np
import pytest

from tilecount import pulses
from tilecount.waves import MeasureError, count_in_windows, read_wrdata, rising_edges, windows

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_rising_edges_known_times():
    time = np.array([0, 1, 2, 3, 4, 5, 6], float)
    volts = np.array([0, 0, 1, 1, 0, 1, 1], float)
    assert rising_edges(time, volts, 0.5) == pytest.approx([1.5, 4.5])


def test_falling_edges_are_not_counted():
    time = np.arange(6.0)
    volts = np.array([1, 1, 0, 0, 1, 0], float)
    assert rising_edges(time, volts, 0.5) == pytest.approx([3.5])


def test_level_matters_by_a_factor_of_two():
    time = np.arange(5.0)
    volts = np.array([0, 0.4, 0, 0.8, 0], float)
    assert len(rising_edges(time, volts, 0.3)) == 2
    assert len(rising_edges(time, volts, 0.6)) == 1


def test_windows_and_counts():
    spans = windows(0.0, 2.0, 3)
    assert spans == [(0, 2), (2, 4), (4, 6)]
    assert count_in_windows([0.5, 2.1, 2.2], spans, 6.0) == [1, 2, 0]


def test_window_past_the_run_fails():
    with pytest.raises(MeasureError):
        count_in_windows([1.0], [(0.0, 7.0)], 6.0)


def test_counting_bench_case(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulses.main(["--file", "pulses_three.txt", "--hits", "0.5e-6", "2e-6", "2",
                 "--empty", "4.5e-6", "1e-6", "5", "--settled", "0.9e-6", "1e-3"])
    printed = capsys.readouterr().out
    assert "hits_once = 1" in printed
    assert "empty_pulses = 0" in printed
    assert "settle_offset_mv = 0.4000" in printed


def test_output_resting_high_is_no_count(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulses.main(["--file", "pulses_inverted.txt", "--hits", "0.5e-6", "2e-6", "2",
                 "--empty", "4.5e-6", "1e-6", "5", "--window", "late", "4.5e-6", "6e-6"])
    printed = capsys.readouterr().out
    assert "hits_once = 0" in printed
    assert "empty_pulses = 5" in printed
    assert "late = 1" in printed


def test_edges_window_ignores_a_high_start(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulses.main(["--file", "pulses_inverted.txt", "--edges", "late", "4.5e-6", "6e-6",
                 "--edges", "early", "0.4e-6", "2.6e-6"])
    printed = capsys.readouterr().out
    assert "late = 0" in printed
    assert "early = 1" in printed


def test_unsettled_baseline_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="not settled"):
        pulses.main(["--file", "pulses_three.txt", "--settled", "0.9e-6", "0.2e-3"])


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="unparsed|finite"):
        read_wrdata(CASES / "pulses_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")
