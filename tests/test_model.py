"""Channel model fit"""

import math

import numpy as np
import pytest

from tilecount import model
from tilecount.waves import MeasureError


def test_figures_are_read_from_the_last_print():
    log = "peak350_mv = 3.1\nrise2000_ns = 40\npeak350_mv = 3.4\n"
    assert model.read_figures(log, ["peak350_mv", "rise2000_ns"]) == {"peak350_mv": 3.4, "rise2000_ns": 40.0}


@pytest.mark.parametrize("log", ["rise2000_ns = 40\n", "peak350_mv = fast\nrise2000_ns = 40\n",
                                 "peak350_mv = nan\nrise2000_ns = 40\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(MeasureError):
        model.read_figures(log, ["peak350_mv", "rise2000_ns"])


def test_comparator_state_gives_back_its_own_delays():
    tau, vs, couple, tau_couple = 18e-9, 5e-3, 0.1, 40e-9
    small, large = (model.comparator_delay(tau, vs, couple, tau_couple, model.UNDERDRIVE, overdrive) * 1e9
                    for overdrive in model.OVERDRIVES)
    assert small > 1.5 * large
    found_tau, found_vs = model.comparator_state(small, large, couple, tau_couple)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found_vs == pytest.approx(vs, rel=0.02)


def test_slower_comparator_gives_a_longer_state():
    fast = model.comparator_state(20.0, 10.0, 0.0, 40e-9)
    slow = model.comparator_state(40.0, 20.0, 0.0, 40e-9)
    assert slow[0] == pytest.approx(2 * fast[0], rel=0.05)
    assert slow[1] == pytest.approx(fast[1], rel=0.05)


def test_delays_in_the_wrong_order_fail():
    with pytest.raises(MeasureError):
        model.comparator_state(10.0, 20.0, 0.1, 40e-9)


def test_model_card_lists_every_parameter():
    card = model.model_card({"gain": 1.2e14, "vth": 5e-3})
    assert card == ".model channel tilecount_model gain=1.2e+14 vth=0.005\n"


def test_model_instances_sit_on_their_own_nodes():
    text = model.instance({"gain": 1.2e14}, "3")
    assert ".model channel3 tilecount_model gain=1.2e+14\n" in text
    assert "nchannel3 vdd 0 in3 inj vinj code0 code1 code2 code3 out3 channel3\n" in text
    assert "cdet3 in3 0 250f\n" in text and "cout3 out3 0 5f\n" in text


def test_fixture_has_one_instance_on_in_and_out():
    text = model.fixture({"gain": 1.2e14}, 1.2)
    assert "nchannel vdd 0 in inj vinj code0 code1 code2 code3 out channel\n" in text
    assert text.count("tilecount_model") == 1
    assert "vsup vdd 0 1.2\n" in text


def test_amplifier_start_gives_back_a_shaper():
    tau_rise, tau_fall, gain, vlin = 50e-9, 90e-9, 1.4e14, 0.06
    times = np.linspace(0.0, 0.6e-6, 60001)
    wave = model.shaper_pulse(tau_rise, tau_fall, times)
    top = int(np.argmax(wave))
    t10, t90 = np.interp([0.1 * wave[top], 0.9 * wave[top]], wave[:top + 1], times[:top + 1])
    t50 = np.interp(-0.5 * wave[top], -wave[top:], times[top:])
    figures = {"peak350_mv": gain * 350 * model.ELECTRON * wave[top] * 1e3, "rise350_ns": (t90 - t10) * 1e9,
               "fall350_ns": t50 * 1e9,
               "return_ns": tau_fall * math.log(math.sinh(0.12 / vlin) / math.sinh(0.06 / vlin)) * 1e9}
    start = model.amplifier_start(figures)
    assert start["tau_rise"] == pytest.approx(tau_rise, rel=0.01)
    assert start["gain"] == pytest.approx(gain, rel=0.01)
    assert start["vlin"] == pytest.approx(vlin, rel=0.01)
    assert start["return_rate"] == pytest.approx(vlin / tau_fall, rel=0.01)


def test_amplifier_start_takes_a_linear_return_where_no_range_fits():
    figures = {"peak350_mv": 3.8, "rise350_ns": 40.0, "fall350_ns": 160.0, "return_ns": 1.0}
    assert model.amplifier_start(figures)["vlin"] == 1.0


def test_amplifier_trials_read_each_instance(monkeypatch, tmp_path):
    decks = []

    def fake_ngspice(folder, name, text):
        decks.append(text)
        return "".join(f"trial {number}\npeak350_mv = {3 + number}\nrise2000_ns = 40\n" for number in range(2))

    monkeypatch.setattr(model, "ngspice", fake_ngspice)
    found = model.amplifier_trials(tmp_path, [{"gain": 1e14}, {"gain": 2e14}], 1.2, ["peak350_mv", "rise2000_ns"])
    assert found == [{"peak350_mv": 3.0, "rise2000_ns": 40.0}, {"peak350_mv": 4.0, "rise2000_ns": 40.0}]
    assert "nchannel1 vdd 0 in1 " in decks[0] and "xhits1 in1 hits\n" in decks[0]
    assert "when v(nchannel#amp) < 0.05 when v(nchannel1#amp) < 0.05" in decks[0]


def test_amplifier_trials_with_a_lost_instance_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "ngspice", lambda folder, name, text: "trial 0\npeak350_mv = 3\n")
    with pytest.raises(MeasureError):
        model.amplifier_trials(tmp_path, [{"gain": 1e14}, {"gain": 2e14}], 1.2, ["peak350_mv"])


def smooth_amplifier(trials):
    """Figures of a made-up amplifier whose figures move smoothly and together with the parameters."""
    found = []
    for trial in trials:
        gain, rise, rate, vlin = (trial[name] for name in ("gain", "tau_rise", "return_rate", "vlin"))
        found.append({"peak350_mv": gain * 2.5e-17 * (1 + 0.02 * vlin / 0.06),
                      "peak2000_mv": gain * 1.5e-16 * (rise / 5e-8) ** -0.1,
                      "rise2000_ns": rise * 7.5e8 * (vlin / 0.06) ** 0.05,
                      "return_ns": 0.06 / rate * 1e9 * (vlin / 0.06) ** 0.3})
    return found


def test_newton_fit_finds_a_smooth_amplifier(monkeypatch, tmp_path):
    truth = {"gain": 1.5e14, "tau_rise": 5.4e-8, "return_rate": 6.6e5, "vlin": 0.058}
    figures = smooth_amplifier([truth])[0]
    monkeypatch.setattr(model, "amplifier_trials", lambda folder, trials, vdd, targets: smooth_amplifier(trials))
    start = {"gain": 1.2e14, "tau_rise": 6.5e-8, "return_rate": 6.0e5, "vlin": 0.04}
    fitted = model.fit_amplifier(tmp_path, figures, start, 1.2)
    found = smooth_amplifier([fitted])[0]
    for name in model.AMPLIFIER_TARGETS:
        assert found[name] == pytest.approx(figures[name], rel=model.FIT_CLOSE)


def test_fit_that_cannot_reach_the_pulses_fails(monkeypatch, tmp_path):
    figures = {"peak350_mv": 3.8, "peak2000_mv": 22.0, "rise2000_ns": 40.0, "return_ns": 100.0}
    flat = {"peak350_mv": 1.0, "peak2000_mv": 1.0, "rise2000_ns": 1.0, "return_ns": 1.0}
    monkeypatch.setattr(model, "amplifier_trials", lambda folder, trials, vdd, targets: [flat] * len(trials))
    start = {"gain": 1.2e14, "tau_rise": 6.5e-8, "return_rate": 6.0e5, "vlin": 0.04}
    with pytest.raises(MeasureError):
        model.fit_amplifier(tmp_path, figures, start, 1.2)
