"""Model pixel of a mismatch sample"""

import pytest

from tilecount import model, pixels
from tilecount.waves import MeasureError


def test_nearest_code_below_and_above_the_target():
    below = {code: 560 + 130 * code for code in range(16)}
    assert pixels.nearest_code(below) == 7
    above = {code: 600 + 130 * code for code in range(16)}
    assert pixels.nearest_code(above) == 7
    shifted = {code: 640 + 130 * code for code in range(16)}
    assert pixels.nearest_code(shifted) == 7
    assert pixels.nearest_code({code: 700 + 130 * code for code in range(16)}) == 6


def test_sweep_with_a_missing_code_fails():
    with pytest.raises(MeasureError):
        pixels.nearest_code({code: 500 + 130 * code for code in range(15)})


def test_nominal_header_drops_the_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* sample\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                      ".lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = pixels.nominal_header(tmp_path).read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "mismatch" not in text


def test_header_without_mismatch_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* nominal\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(MeasureError):
        pixels.nominal_header(tmp_path)


def line_with_a_floor(parameters):
    """Threshold of 100 000 e- per volt of offset, which cannot fall below 40 e-."""
    return max(40.0, 450.0 + 1e5 * (parameters["voff"] + 0.4e-3))


@pytest.mark.parametrize("measured", [45.6, 900.0])
def test_offset_fit_reaches_the_transistors_from_either_side(monkeypatch, measured):
    monkeypatch.setattr(model, "thresholds", lambda folder, parameters, vdd, codes, name: {0: line_with_a_floor(parameters)})
    fitted = pixels.fit_offset(None, {"voff": -0.4e-3}, 1.2, measured, 2.5e-5)
    assert line_with_a_floor(fitted) == pytest.approx(measured, abs=pixels.OFFSET_TOLERANCE)


def test_offset_out_of_reach_fails(monkeypatch):
    monkeypatch.setattr(model, "thresholds", lambda folder, parameters, vdd, codes, name: {0: line_with_a_floor(parameters)})
    with pytest.raises(MeasureError):
        pixels.fit_offset(None, {"voff": -0.4e-3}, 1.2, 20.0, 2.5e-5)
