"""OpenROAD flow bench"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tilecount.flow import corner_slacks, route_violations, settings
from tilecount.waves import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def read(name):
    return (CASES / name).read_text()


def test_route_log_gives_the_last_count():
    assert route_violations(read("flow_route.log")) == 0


def test_route_log_with_violations_left():
    text = read("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(text) == 2


def test_unfinished_route_fails():
    text = read("flow_route.log").split("[INFO DRT-0195] Start 5th")[0]
    with pytest.raises(MeasureError, match="completed"):
        route_violations(text)


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_timing_log_gives_both_slacks():
    assert corner_slacks(read("flow_timing_slow.log"), "slow") == (78.4844, 0.3269)


def test_timing_log_without_hold_fails():
    text = read("flow_timing_slow.log").replace("worst hold slow 0.3269\n", "")
    with pytest.raises(MeasureError, match="no worst hold"):
        corner_slacks(text, "slow")


@pytest.mark.parametrize("value", ["0.3x", "nan", "1e+30"])
def test_garbled_or_untimed_slack_fails(value):
    text = read("flow_timing_slow.log").replace("0.3269", value)
    with pytest.raises(MeasureError):
        corner_slacks(text, "slow")


def test_timing_log_of_another_corner_fails():
    with pytest.raises(MeasureError, match="reports the slow corner"):
        corner_slacks(read("flow_timing_slow.log"), "fast")


def test_missing_setting_fails():
    text = "SLOW_LIB_FILES: /a.lib\nFAST_LIB_FILES: /b.lib\nOPENROAD_EXE: openroad\nRESULTS_DIR: /r\n"
    with pytest.raises(MeasureError, match="LOG_DIR"):
        settings(text)


def fake_flow(folder, stages):
    # Write a stand-in for ORFS that prints its settings and runs the given stage recipe
    lines = [f"print-%:\n\t@echo '$*: {folder}/$*'\n"]
    lines += [f"{stage}:\n\t@{recipe}\n" for stage, recipe in stages.items()]
    (folder / "Makefile").write_text("\n".join(lines))
    return folder


def bench(flow_home, work):
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    return subprocess.run([sys.executable, "-m", "tilecount.flow", str(work)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_failed_stage_fails_the_bench(tmp_path):
    flow_home = fake_flow(tmp_path, {"synth": "echo synthesis stopped; exit 2"})
    done = bench(flow_home, tmp_path / "work")
    assert done.returncode == 1
    assert "make synth failed" in done.stderr
    assert " = " not in done.stdout


def test_missing_route_log_fails_the_bench(tmp_path):
    stages = {stage: "true" for stage in ("synth", "floorplan", "place", "cts", "route", "finish")}
    flow_home = fake_flow(tmp_path, stages)
    done = bench(flow_home, tmp_path / "work")
    assert done.returncode == 1
    assert "5_2_route.log: no such file" in done.stderr
    assert " = " not in done.stdout
