"""Trim search log"""

import pytest

from tilecount import trim_search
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


def test_nodeset_takes_node_voltages_only():
    listing = "offset_mv = 0.4\nvdd = 1.2\nxdut.amp_out = 6.0066e-01\nvsup#branch = -1.2e-05\n"
    cards = trim_search.nodeset(listing)
    assert cards == ".nodeset v(vdd)=1.2\n.nodeset v(xdut.amp_out)=0.60066\n"


def test_empty_operating_point_fails():
    with pytest.raises(MeasureError, match="no node voltages"):
        trim_search.nodeset("offset_mv = 0.4\n")


def test_offset_takes_the_last_run():
    assert trim_search.offset("offset_mv = -1.5e+02\nretry\noffset_mv = 4.4e-01\n") == pytest.approx(0.44)
    with pytest.raises(MeasureError, match="no offset_mv"):
        trim_search.offset("op failed\n")


def test_gmin_stepping_warning_alone_passes():
    text = read("trim_ok.log").replace("step: code 0 level 0.10", "Warning: Dynamic gmin stepping failed\nstep: code 0 level 0.10")
    found, retries = judge(text)
    assert retries == 0
