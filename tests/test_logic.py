"""Logic bench logs"""

import pytest

from tilecount import logic
from tilecount.logic import judge
from tilecount.waves import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_failed_search_bench_gives_its_count():
    assert judge(read("search_failed.log"), "failures", "searches") == (2, 534)


def test_clean_reset_test_gives_zero():
    assert judge(read("reset_clean.log"), "reset_unknowns", "checks") == (0, 533)


def test_unfinished_bench_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        judge(read("search_unfinished.log"), "failures", "searches")


def test_garbled_final_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        judge(read("search_garbled.log"), "failures", "searches")


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="printed nothing"):
        judge("\n", "failures", "searches")


def test_final_line_must_come_last():
    with pytest.raises(MeasureError, match="misplaced"):
        judge(read("search_failed.log") + "watchdog: late\n", "failures", "searches")


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="more than once"):
        judge("failures = 0\n" + read("search_failed.log"), "failures", "searches")


def test_bench_that_ran_nothing_fails():
    with pytest.raises(MeasureError, match="ran no searches"):
        judge("searches: 0\nfailures = 0\n", "failures", "searches")
    with pytest.raises(MeasureError, match="searches: N"):
        judge("failures = 0\n", "failures", "searches")


def test_fail_lines_must_match_the_count():
    text = read("search_failed.log").replace("failures = 2", "failures = 0")
    with pytest.raises(MeasureError, match="2 FAIL lines"):
        judge(text, "failures", "searches")


def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        logic.simulate(tmp_path, "trim_search_tb")
