"""Trim search log"""

import pytest

from tilecount.trim_search import judge
from tilecount.waves import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_finished_search_gives_its_figures():
    found, retries = judge(read("trim_ok.log"))
    assert found == {"threshold_code0_e": 850.0, "threshold_code15_e": 2350.0, "target_code": 6.5}
    assert retries == 0


def test_rerun_step_passes_and_is_counted():
    found, retries = judge(read("trim_retried.log"))
    assert retries == 1
    assert found["target_code"] == pytest.approx(6.5)


def test_time_step_failure_without_rerun_fails():
    text = read("trim_retried.log").replace("retry: code 0 level 0.12 stopped early, rerun with 1 ns steps\n", "")
    with pytest.raises(MeasureError, match="no step was rerun"):
        judge(text)


def test_unfinished_search_fails():
    with pytest.raises(MeasureError):
        judge(read("trim_unfinished.log"))


def test_step_that_failed_twice_fails():
    text = read("trim_ok.log") + "step_failed: code 15 level 0.1\n"
    with pytest.raises(MeasureError, match="after its retries"):
        judge(text)


def test_other_errors_fail():
    text = read("trim_ok.log") + "Error: unknown subckt: xdut\n"
    with pytest.raises(MeasureError, match="unknown subckt"):
        judge(text)


def test_moving_baseline_fails():
    lines = read("trim_ok.log").split("\n")
    lines = [line.replace("baseline 0.6007", "baseline 0.5769") if "level 0.15" in line else line for line in lines]
    with pytest.raises(MeasureError, match="spreads"):
        judge("\n".join(lines))


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no target_code"):
        judge(read("trim_ok.log").replace("target_code = 6.5e+00", ""))
