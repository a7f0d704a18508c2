"""Leakage tolerance search"""

import pytest

from tilecount import leakage
from tilecount.leakage import bisect, check_log, judge, setting, steps
from tilecount.waves import MeasureError, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def trial(name):
    return judge(read_wrdata(CASES / name), 1.2)


def test_clean_trial_passes():
    hits, empty, passed, rest = trial("leakage_pass.txt")
    assert (hits, empty, passed) == ([1, 1, 1, 1], [0, 0, 0, 0], True)
    assert rest == pytest.approx(4e-3)


def test_output_held_high_fails():
    hits, empty, passed, rest = trial("leakage_high.txt")
    assert (hits, empty, passed) == ([0, 0, 0, 0], [1, 1, 1, 1], False)
    assert rest == pytest.approx(20e-3)


def test_extra_pulses_fail():
    hits, empty, passed, _ = trial("leakage_extra.txt")
    assert (hits, empty, passed) == ([1, 2, 1, 1], [0, 0, 1, 0], False)


def test_trial_that_stopped_fails():
    with pytest.raises(MeasureError, match="before 17 us"):
        trial("leakage_short.txt")


def test_file_without_out_fails():
    with pytest.raises(MeasureError, match="no wave of out"):
        judge({"time": [0.0, 17e-6], "amp_out": [0.7, 0.7]}, 1.2)


def test_bisection_finds_the_last_pass():
    tried = []

    def passes(level):
        tried.append(level)
        return level <= 3.3e-9

    assert bisect(passes, 8e-9) == pytest.approx(3.25e-9)
    assert tried[0] == 0.0
    assert len(tried) == 7


def test_bisection_keeps_to_the_passing_side():
    assert bisect(lambda level: level < 1e-9, 8e-9) == pytest.approx(0.875e-9)
    assert bisect(lambda level: level <= 1e-9, 8e-9) == pytest.approx(1e-9)
    assert bisect(lambda level: True, 8e-9) == pytest.approx(7.875e-9)
    assert bisect(lambda level: True, 32e-9) == pytest.approx(31.875e-9)


def test_steps_reach_the_resolution():
    assert [steps(high) for high in (8e-9, 10e-9, 32e-9)] == [6, 7, 8]
    assert steps(8e-9, 0.5e-9) == 4


def test_failing_without_leakage_gives_zero(capsys):
    tried = []

    def passes(level):
        tried.append(level)
        return False

    assert bisect(passes, 8e-9) == 0.0
    assert tried == [0.0]
    assert "fails with no leakage" in capsys.readouterr().out


def test_setting_falls_back_to_the_standard_one(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IKRUM", raising=False)
    assert setting() == (16e-9, False)
    monkeypatch.setenv("SIGNOFF_IKRUM", "6.4e-08")
    assert setting() == (64e-9, True)


@pytest.mark.parametrize("text", ["abc", "0", "-1.6e-08"])
def test_garbled_setting_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_IKRUM", text)
    with pytest.raises(MeasureError, match="SIGNOFF_IKRUM"):
        setting()


def test_log_of_a_stopped_run_fails():
    check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 3401\n", "trial")
    for line in ["doAnalyses: TRAN:  Timestep too small; time = 4.2e-06", "tran simulation(s) aborted",
                 "Error: unknown subckt: xdut", "Transient op failed"]:
        with pytest.raises(MeasureError, match="ngspice"):
            check_log(f"Circuit: * leakage\n{line}\n", "trial")


def test_operating_point_far_from_vref_fails(monkeypatch, tmp_path):
    def simulate(folder, name, cards, control):
        return "offset_mv = 1.5e+01\n"

    monkeypatch.setattr(leakage, "simulate", simulate)
    with pytest.raises(MeasureError, match="no true operating point"):
        leakage.tolerance(tmp_path, 8, 16e-9, 1.2)
