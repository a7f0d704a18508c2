"""Threshold engine: ngspice as a library and the bisection"""

import math

import numpy as np
import pytest

from tilecount import channel
from tilecount.channel import Strobe, bisect, code_bits, nodeset
from tilecount.spice import Spice
from tilecount.waves import MeasureError

RC_DECK = """* rc step
vin in 0 pulse(0 1 10n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.end
"""


class Threshold:
    """A channel that fires at and above one level, with a linear peak."""

    name = "fake"

    def __init__(self, level, gain=10e-6):
        self.level = level
        self.gain = gain
        self.strobes = []

    def fires(self, electrons):
        strobe = Strobe(electrons, electrons >= self.level, self.gain * electrons)
        self.strobes.append(strobe)
        return strobe


def test_spice_gives_the_time_constant_of_an_rc(tmp_path):
    spice = Spice(tmp_path, "rc")
    spice.load("rc", RC_DECK)
    spice.command("tran 10n 3u")
    time, out = spice.vector("time"), spice.vector("out")
    print(f"out at 1.01 us: {np.interp(1.01e-6, time, out):.4f} V")
    assert np.interp(1.01e-6, time, out) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert (tmp_path / "rc.log").read_text().count("> tran") == 1


def test_spice_fails_on_a_missing_vector_and_a_bad_deck(tmp_path):
    spice = Spice(tmp_path, "bad")
    spice.load("rc", RC_DECK)
    spice.command("op")
    with pytest.raises(MeasureError, match="no vector"):
        spice.vector("nowhere")
    with pytest.raises(MeasureError):
        spice.load("broken", "* broken\nm1 d g s b nosuchmodel\n.end\n")


def test_spice_fails_in_a_missing_folder(tmp_path):
    with pytest.raises(MeasureError, match="no such folder"):
        Spice(tmp_path / "absent", "x")


@pytest.mark.parametrize("estimate", [300.0, 437.0, 700.0, 1500.0])
def test_bisection_finds_the_threshold_from_either_side(estimate):
    fake = Threshold(437.3)
    found = bisect(fake, estimate, 50, 10)
    print(f"estimate {estimate}: {found:.2f} e- after {len(fake.strobes)} strobes")
    assert abs(found - 437.3) <= 5
    assert len(fake.strobes) <= 14


def test_bisection_keeps_known_strobes():
    fake = Threshold(437.3)
    known = [Strobe(430.0, False, 0.0), Strobe(445.0, True, 0.0)]
    found = bisect(fake, 900.0, 50, 10, known=known)
    assert 430.0 < found < 445.0
    assert len(fake.strobes) == 1


def test_bisection_fails_on_a_channel_that_fires_at_zero():
    with pytest.raises(MeasureError, match="no injection"):
        bisect(Threshold(-1.0), 100.0, 50, 10)


def test_bisection_fails_on_strobes_that_contradict():
    known = [Strobe(500.0, False, 0.0), Strobe(400.0, True, 0.0)]
    with pytest.raises(MeasureError, match="fired at 400.0 e- but not at 500.0 e-"):
        bisect(Threshold(450.0), 450.0, 50, 10, known=known)


def test_bisection_fails_above_the_injection_range():
    with pytest.raises(MeasureError, match="top of the injection range"):
        bisect(Threshold(1e9), 6000.0, 500, 10)


def test_code_bits_and_nodesets():
    assert code_bits(0) == [0, 0, 0, 0]
    assert code_bits(11) == [1, 1, 0, 1]
    for bad in (16, -1, 2.0):
        with pytest.raises(MeasureError):
            code_bits(bad)
    assert nodeset({"vdd": 1.2, "xdut.amp_out": 0.60066}) == ".nodeset v(vdd)=1.2\n.nodeset v(xdut.amp_out)=0.60066\n"


class Vectors:
    """The vectors of one finished run, for Channel._judge."""

    def __init__(self, time, out, amp):
        self.table = {"time": np.array(time), "out": np.array(out), channel.AMP: np.array(amp),
                      "vref": np.full(len(time), 0.6), channel.BL: 0.605 + 0.1 * (np.array(amp) - amp[0])}

    def vector(self, name):
        return self.table[name]


def judge(time, out, amp, vdd=1.2):
    probe = channel.Channel.__new__(channel.Channel)
    probe.vdd = vdd
    probe.spice = Vectors(time, out, amp)
    return probe._judge(500.0)


def test_judge_reads_a_quiet_and_a_fired_run():
    time = [0, 10e-9, 19e-9, 60e-9, 120e-9, 220e-9]
    quiet = judge(time, [0, 0, 0, 0, 0, 0], [0.601, 0.601, 0.601, 0.606, 0.603, 0.601])
    assert not quiet.fired and quiet.peak == pytest.approx(5e-3)
    assert quiet.coupled == pytest.approx(0.5e-3) and quiet.end == pytest.approx(220e-9)
    fired = judge(time[:5], [0, 0, 0, 0.1, 0.65], [0.601, 0.601, 0.601, 0.607, 0.606])
    assert fired.fired and fired.peak == pytest.approx(6e-3)


def test_judge_fails_on_a_run_that_stopped_early_or_a_false_point():
    with pytest.raises(MeasureError, match="stopped at 120.0 ns"):
        judge([0, 19e-9, 60e-9, 120e-9], [0, 0, 0, 0.1], [0.6, 0.6, 0.605, 0.603])
    with pytest.raises(MeasureError, match="false operating point"):
        judge([0, 19e-9, 60e-9, 220e-9], [0, 0, 0, 0], [0.62, 0.62, 0.63, 0.62])
