"""Trim search: estimates, thresholds and target code"""

import pytest

from tilecount import trim_search
from tilecount.channel import AMP, BL, Strobe
from tilecount.waves import MeasureError


class Pixel:
    """A channel whose peak is linear in the charge and which fires when the peak, less the share
    that couples onto bl, exceeds the DAC margin and a fixed need."""

    name = "fake"

    def __init__(self, need=2.0e-3, gain=10.8e-6, coupling=0.07):
        self.need, self.gain, self.coupling = need, gain, coupling
        self.margins = {0: 4.4e-3, 15: 25.0e-3}
        self.strobes = []
        self.code = None

    def set_code(self, code):
        self.code = code
        self.rest = {BL: 0.7 + self.margins[code], AMP: 0.7}
        return self.rest

    def threshold(self, code):
        return (self.margins[code] + self.need) / (self.gain * (1 - self.coupling))

    def fires(self, electrons):
        peak = self.gain * electrons
        strobe = Strobe(electrons, electrons >= self.threshold(self.code), peak, coupled=self.coupling * peak)
        self.strobes.append(strobe)
        return strobe


def test_target_code_interpolates():
    assert trim_search.target_code({0: 500.0, 15: 2500.0}) == pytest.approx(7.5)
    assert trim_search.target_code({0: 1600.0, 15: 2500.0}) == pytest.approx(-15 / 9)


def test_target_code_fails_when_the_threshold_does_not_rise():
    with pytest.raises(MeasureError, match="does not rise"):
        trim_search.target_code({0: 900.0, 15: 900.0})
    with pytest.raises(MeasureError, match="does not rise"):
        trim_search.target_code({0: 2500.0, 15: 500.0})


def test_gain_of_a_strobe_without_a_peak_fails():
    assert trim_search.gain_of(Strobe(500.0, False, 5e-3)) == pytest.approx(10e-6)
    for strobe in (Strobe(0.0, False, 1e-3), Strobe(500.0, True, 0.0)):
        with pytest.raises(MeasureError, match="no peak gain"):
            trim_search.gain_of(strobe)


@pytest.mark.parametrize("need", [0.2e-3, 2.0e-3, 4.5e-3])
def test_thresholds_land_within_half_the_resolution(need):
    pixel = Pixel(need=need)
    found = trim_search.thresholds(pixel)
    for code in (0, 15):
        print(f"need {need * 1e3} mV, code {code}: {found[code]:.1f} e- against {pixel.threshold(code):.1f} e-")
        assert abs(found[code] - pixel.threshold(code)) <= trim_search.RESOLUTION / 2
    assert len(pixel.strobes) <= 16


def test_a_later_code_takes_few_strobes_when_the_coupling_is_as_assumed():
    pixel = Pixel(need=1.0e-3)
    trim_search.thresholds(pixel)
    later = [strobe for strobe in pixel.strobes if strobe.electrons > 1500]
    assert len(later) <= 4


def test_target_code_from_a_higher_low_code():
    assert trim_search.target_code({3: 400.0, 15: 2600.0}) == pytest.approx(3 + 12 * 1100 / 2200)


def test_a_pixel_that_fires_at_rest_at_code_0_says_so():
    pixel = Pixel(need=-6.0e-3)
    with pytest.raises(trim_search.FiresAtRest, match="no injection"):
        trim_search.thresholds(pixel)
