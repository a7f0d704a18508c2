"""Noise contributions"""

import pytest

from tilecount import noise_parts
from tilecount.waves import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_device_totals_skip_partial_sources():
    devices = noise_parts.device_noise((CASES / "noise_parts.txt").read_text())
    assert devices["xdut.xcsa.xm1"] == pytest.approx(1.2e-4)
    assert len(devices) == 5


def test_groups_add_in_power_and_scale_to_the_total():
    devices = {"xdut.xkrum.xm1": 3e-5, "xdut.xkrum.xm2": 4e-5, "xdut.xcsa.xm1": 5e-5 * 3 ** 0.5}
    groups = {"krummenacher": ["xdut.xkrum."], "input": ["xdut.xcsa.xm1"]}
    totals = noise_parts.grouped(devices, groups, 1e-5)
    assert totals["krummenacher"] == pytest.approx(0.5e-5)
    assert totals["input"] == pytest.approx(3 ** 0.5 / 2 * 1e-5)


def test_printed_groups(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    noise_parts.main(["--group", "input", "xdut.xcsa.xm1", "--group", "krummenacher", "xdut.xkrum."])
    printed = capsys.readouterr().out
    # device power 1.44e-8 + 0.25e-8 + 0.09e-8 + 0.16e-8 + 1e-12 against a total of (200 uV)^2
    assert "noise_input_uv = 172.306" in printed
    assert "noise_krummenacher_uv = 71.794" in printed


def test_empty_group_fails():
    with pytest.raises(MeasureError, match="no device of group"):
        noise_parts.grouped({"xdut.xcsa.xm1": 1e-4}, {"load": ["xdut.xcsa.xm9"]}, 1e-4)


def test_listing_without_devices_fails():
    with pytest.raises(MeasureError, match="no device totals"):
        noise_parts.device_noise("onoise_total = 1e-4\n")


def test_missing_listing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no noise listing"):
        noise_parts.main([])


def test_listing_without_total_fails():
    with pytest.raises(MeasureError, match="no onoise_total"):
        noise_parts.total_noise("onoise_total_n.xdut.xcsa.xm1.nsg13_lv_pmos = 1e-4\n")


def test_a_path_without_a_dot_is_one_device():
    devices = {"xdut.xcsa.xmcas": 3e-5, "xdut.xcsa.xmcasn": 4e-5}
    totals = noise_parts.grouped(devices, {"cascode": ["xdut.xcsa.xmcas"]}, 5e-5)
    assert totals["cascode"] == pytest.approx(3e-5)
