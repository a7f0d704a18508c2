"""Channel model: block runs, parameter fit and threshold search"""

import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from . import trim_search, waves
from .channel import Channel
from .waves import MeasureError, run

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "tilecount.osdi"
ELECTRON = 1.602177e-19
CINJ_NOMINAL = 2.992e-15
ELECTRONS_PER_VOLT = CINJ_NOMINAL / ELECTRON
MODEL_STEPS = 12
LEVEL_SPAN = 0.2
HIT_WIDTH = 10e-9

# figures each block run must print
BLOCK_FIGURES = {
    "amplifier": ("baseline_mv", "vth_mv", "peak350_mv", "rise350_ns", "fall350_ns",
                  "peak2000_mv", "rise2000_ns", "fall2000_ns", "return_ns"),
    "comparator": ("trip_mv", "couple_share", "couple_tau_ns", "delay_2mv_ns", "delay_8mv_ns"),
    "dac": ("level_0_mv", "step_0_mv", "step_1_mv", "step_2_mv", "step_3_mv"),
    "inject": ("injection_ratio",),
}

# amplifier figures that the model must give: pulses just below the thresholds at codes 0 and 15,
# and the return of a large hit
AMPLIFIER_TARGETS = ("peak350_mv", "peak2000_mv", "rise2000_ns", "return_ns")

# factor by which a fitted amplifier parameter may leave its starting value
FIT_RANGE = 5.0

# Newton rounds of the amplifier fit, their difference step and largest stride in logarithms, and
# the worst error that ends them
FIT_ROUNDS = 12
FIT_STEP = 1e-3
FIT_STRIDE = 2.0
FIT_CLOSE = 5e-4

# the comparator steps of benches/model/comparator.sp, in volts
UNDERDRIVE = 5e-3
OVERDRIVES = (2e-3, 8e-3)

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|"
                   r"measure .* failed|out of interval", re.I | re.M)


def read_figures(log, names):
    """The last value printed as 'name = value' for each name; MeasureError if one is missing."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not values:
            raise MeasureError(f"no {name} in the log")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} = {values[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        found[name] = value
    return found


def ngspice(folder, name, text):
    """Run one deck in folder; the log's text. Any error in the log fails the run."""
    log = waves.ngspice(folder, name, text)
    failure = ERROR.search(log)
    if failure:
        raise MeasureError(f"{name}: {failure[0].strip()}; see {folder}/{name}.log")
    return log


def block_runs(folder, header=None):
    """Figures of the four block runs, simulated from the header (the run's own unless given) and
    the netlist of the corner."""
    found = {}
    for block, names in BLOCK_FIGURES.items():
        print(f"block run: {block}")
        control = ""
        if block == "amplifier":
            control = f".control\n{(BLOCKS / 'amplifier.ctl').read_text()}{(BLOCKS / 'pulse.ctl').read_text()}.endc\n"
        text = waves.circuit(f"{block} block run", f".include {BLOCKS / (block + '.sp')}\n{control}", header) + ".end\n"
        log = ngspice(folder, f"block_{block}", text)
        waves.check_settings(log, header)
        found.update(read_figures(log, names))
    return found


def comparator_delay(tau, vs, couple, tau_couple, underdrive, overdrive, edge=1e-9, limit=2e-6):
    """Delay of the model comparator after a step of amp from underdrive below to overdrive above
    its threshold, with the step's share on the threshold node; the equations of the channel model.
    """
    def amp(time):
        return -underdrive + (underdrive + overdrive) * min(max(time / edge, 0.0), 1.0)

    def slopes(time, values):
        state, follow = values
        level = amp(time)
        drive = math.tanh((level - couple * (level - follow)) / vs)
        return [(drive - state) / tau, (level - follow) / tau_couple]

    def crossing(time, values):
        return values[0]
    crossing.terminal = True
    crossing.direction = 1

    # integrate the edge and the flat top apart, so that the solver need not find the corner
    values = [math.tanh(-underdrive / vs), -underdrive]
    for span in ((0.0, edge), (edge, limit)):
        solution = solve_ivp(slopes, span, values, method="DOP853", events=crossing, rtol=1e-8, atol=1e-10)
        if len(solution.t_events[0]):
            return solution.t_events[0][0] - edge / 2
        values = solution.y[:, -1]
    return math.inf


def comparator_state(small_delay, large_delay, couple, tau_couple, underdrive=UNDERDRIVE, overdrives=OVERDRIVES):
    """Time constant and input range of the integrating state from the delays (ns) at two overdrives.

    The comparator run's inn carries the share of each step that the input pair couples onto it,
    so the fit simulates the state with that share, as the model has it.
    """
    if not 0 < large_delay < small_delay:
        raise MeasureError(f"delays of {small_delay:.3g} ns and {large_delay:.3g} ns do not fall with the overdrive")
    measured = (small_delay * 1e-9, large_delay * 1e-9)

    def errors(logarithms):
        tau, vs = map(math.exp, logarithms)
        return [comparator_delay(tau, vs, couple, tau_couple, underdrive, overdrive) / delay - 1
                for overdrive, delay in zip(overdrives, measured)]

    result = least_squares(errors, [math.log(measured[1]), math.log(5e-3)], diff_step=1e-4, xtol=1e-8)
    final = errors(result.x)
    if max(map(abs, final)) > 0.01:
        raise MeasureError("no integrating state gives the comparator's delays: "
                           + ", ".join(f"{error * 100:+.1f}%" for error in final))
    return tuple(map(math.exp, result.x))


def model_card(parameters, name="channel"):
    """The .model line of the channel model."""
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} tilecount_model {words}\n"


def instance(parameters, suffix=""):
    """One model instance with its detector and output loads, on nodes in and out with the suffix."""
    return (f"{model_card(parameters, 'channel' + suffix)}"
            f"nchannel{suffix} vdd 0 in{suffix} inj vinj code0 code1 code2 code3 out{suffix} channel{suffix}\n"
            f"cdet{suffix} in{suffix} 0 250f\n"
            f"cout{suffix} out{suffix} 0 5f\n")


def fixture(parameters, vdd):
    """Model instance with the channel's sources: detector, injection, code and supply."""
    return (f"vsup vdd 0 {vdd}\n"
            f"{instance(parameters)}"
            ".param c0=0 c1=0 c2=0 c3=0 vinj_level=0 charge=0\n"
            "bc0 code0 0 v={c0}*v(vdd)\n"
            "bc1 code1 0 v={c1}*v(vdd)\n"
            "bc2 code2 0 v={c2}*v(vdd)\n"
            "bc3 code3 0 v={c3}*v(vdd)\n"
            "vvinj vinj_s 0 {vinj_level}\n"
            "rvinj vinj_s vinj 1k\n"
            "cvinj vinj 0 10p\n"
            f"vstrobe inj_s 0 pulse(0 {vdd} 50n 1n 1n 1u 2u 1)\n"
            "rinj inj_s inj 100\n")


def amplifier_trials(folder, trials, vdd, targets):
    """Figures of the amplifier model run for each parameter set in trials, all in one ngspice run.

    Every set is an instance of its own with its own hits, and the run stops once every instance
    has returned from the large hit.
    """
    suffixes = [str(number) for number in range(len(trials))]
    text = "* amplifier model runs\n" + fixture(trials[0], vdd) + f".include {BLOCKS / 'hits.inc'}\nxhits in hits\n"
    for suffix, trial in zip(suffixes[1:], trials[1:]):
        text += instance(trial, suffix) + f"xhits{suffix} in{suffix} hits\n"
    nodes = ["nchannel#amp"] + [f"nchannel{suffix}#amp" for suffix in suffixes[1:]]
    control = ("set num_threads=1\n"
               f"save {' '.join(nodes)}\n"
               "stop when time > 1.6u" + "".join(f" when v({node}) < 0.05" for node in nodes) + "\n"
               "tran 0.5n 4u 0 5n\n"
               "delete all\n")
    pulse = (BLOCKS / "pulse.ctl").read_text()
    for suffix, node in zip(suffixes, nodes):
        control += f"echo \"trial {suffix}\"\nlet amp = v({node})\n{pulse}"
    log = ngspice(folder, "amplifier_model", f"{text}.control\npre_osdi {OSDI}\n{control}.endc\n.end\n")
    sections = re.split(r"(?m)^trial \d+$", log)[1:]
    if len(sections) != len(trials):
        raise MeasureError(f"the amplifier model run printed {len(sections)} trials, not {len(trials)}")
    return [read_figures(section, targets) for section in sections]


def shaper_pulse(tau_rise, tau_fall, times, width=HIT_WIDTH):
    """Response of a CR-RC shaper with unit charge gain to a square current pulse of unit charge."""
    if math.isclose(tau_rise, tau_fall, rel_tol=1e-6):
        tau_fall = tau_rise * (1 + 1e-6)

    def step(time):
        time = np.maximum(time, 0.0)
        return tau_fall / (tau_fall - tau_rise) * (tau_fall * (1 - np.exp(-time / tau_fall))
                                                   - tau_rise * (1 - np.exp(-time / tau_rise)))
    return (step(times) - step(times - width)) / width


def amplifier_start(figures):
    """Starting values of the amplifier fit, from the 350 e- pulse and the large hit's return.

    The pulse is taken as that of a CR-RC shaper, whose rise and fall time constants give its
    10% to 90% rise and its fall to half, and whose peak then gives the gain. The linear range is
    the one whose tanh return takes the large hit from 120 mV to 60 mV in the measured time when
    it falls with the shaper's fall time constant at small signals.
    """
    times = np.linspace(0.0, 0.6e-6, 6001)

    def shape(logarithms):
        wave = shaper_pulse(*np.exp(logarithms), times)
        top = int(np.argmax(wave))
        rising, falling = wave[:top + 1], wave[top:]
        t10, t90 = np.interp([0.1 * wave[top], 0.9 * wave[top]], rising, times[:top + 1])
        t50 = np.interp(-0.5 * wave[top], -falling, times[top:])
        return wave[top], t90 - t10, t50

    rise, fall = figures["rise350_ns"] * 1e-9, figures["fall350_ns"] * 1e-9
    result = least_squares(lambda logarithms: np.array(shape(logarithms)[1:]) / (rise, fall) - 1,
                           [math.log(rise / 1.5), math.log(fall / 2.5)], xtol=1e-6)
    tau_rise, tau_fall = np.exp(result.x)
    gain = figures["peak350_mv"] * 1e-3 / (350 * ELECTRON * shape(result.x)[0])

    # linear range from the return, and a nearly linear return where none fits
    ratio = figures["return_ns"] * 1e-9 / tau_fall

    def mismatch(vlin):
        return math.log(math.sinh(0.12 / vlin) / math.sinh(0.06 / vlin)) - ratio
    vlin = brentq(mismatch, 1e-3, 1.0) if mismatch(1.0) < 0 else 1.0
    return {"gain": gain, "tau_rise": tau_rise, "return_rate": vlin / tau_fall, "vlin": vlin}


def fit_amplifier(folder, figures, parameters, vdd, tolerance=0.02):
    """Gain, rise, return rate and linear range of the model that give the amplifier run's pulses.

    The four parameters are fitted in logarithms by Newton's method on the relative errors of the
    figures in AMPLIFIER_TARGETS, each step with a Jacobian from forward differences that share
    one ngspice run with the step's own trial. Every error must end within tolerance.
    """
    names = ("gain", "tau_rise", "return_rate", "vlin")
    targets = {name: figures[name] for name in AMPLIFIER_TARGETS}

    def trial(logarithms):
        return dict(parameters, **{name: math.exp(value) for name, value in zip(names, logarithms)})

    def errors(found):
        return np.array([found[name] / targets[name] - 1 for name in targets])

    start = np.array([math.log(parameters[name]) for name in names])
    low, high = start - math.log(FIT_RANGE), start + math.log(FIT_RANGE)
    point, previous = start, None
    for round_number in range(FIT_ROUNDS):
        shifted = [point] + [point + FIT_STEP * unit for unit in np.eye(len(names))]
        try:
            found = [errors(values) for values in amplifier_trials(folder, [trial(values) for values in shifted], vdd, targets)]
        except MeasureError:
            # A trial far from the pulses misses some measure, so the step is halved.
            if previous is None:
                raise
            point = (previous + point) / 2
            continue
        error = found[0]
        print(f"amplifier fit, round {round_number + 1}: worst error {max(abs(error)) * 100:.3f}%")
        if max(abs(error)) < FIT_CLOSE:
            break

        # step by Newton's method, shortened to the largest stride
        jacobian = np.column_stack([(values - error) / FIT_STEP for values in found[1:]])
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        if not step.any():
            break
        step *= min(1.0, FIT_STRIDE / max(abs(step)))
        previous, point = point, np.clip(point + step, low, high)

    final = errors(amplifier_trials(folder, [trial(point)], vdd, targets)[0])
    print("amplifier fit, model against transistors: " +
          ", ".join(f"{name} {error * 100:+.2f}%" for name, error in zip(targets, final)))
    worst = int(np.argmax(abs(final)))
    if abs(final[worst]) > tolerance:
        raise MeasureError(f"the amplifier fit left {list(targets)[worst]} {final[worst] * 100:.1f}% off")
    return trial(point)


def fit(folder, figures, vdd):
    """Model parameters of the corner from the block runs' figures."""
    couple, tau_couple = figures["couple_share"], figures["couple_tau_ns"] * 1e-9
    tau_comp, vs_comp = comparator_state(figures["delay_2mv_ns"], figures["delay_8mv_ns"], couple, tau_couple)
    print(f"comparator state: {tau_comp * 1e9:.2f} ns, {vs_comp * 1e3:.2f} mV")
    parameters = fit_amplifier(folder, figures, amplifier_start(figures), vdd)
    parameters.update({
        "vth": (figures["vth_mv"] - figures["baseline_mv"] + figures["level_0_mv"]) * 1e-3,
        "voff": figures["trip_mv"] * 1e-3,
        "step0": figures["step_0_mv"] * 1e-3,
        "step1": figures["step_1_mv"] * 1e-3,
        "step2": figures["step_2_mv"] * 1e-3,
        "step3": figures["step_3_mv"] * 1e-3,
        "couple": couple,
        "tau_couple": tau_couple,
        "tau_comp": tau_comp,
        "vs_comp": vs_comp,
        "cinj": figures["injection_ratio"] * CINJ_NOMINAL,
    })
    return parameters


def thresholds(folder, parameters, vdd, codes, source="injection", steps=MODEL_STEPS, name="thresholds"):
    """Model thresholds in electrons at each code, by bisection on the injected or detector charge.

    Injected charge is counted as nominal Cinj times vinj, detector charge as the pulse's own.
    """
    if source == "injection":
        detector = "idet in 0 0\n"
        scale = ELECTRONS_PER_VOLT
    elif source == "detector":
        detector = f"idet in 0 pulse(0 {{charge*{ELECTRON}/10n}} 50n 1n 1n 9n 1)\n"
        scale = 1.0
    else:
        raise ValueError(f"unknown charge source {source!r}")
    control = (BLOCKS / "threshold_model.ctl").read_text()
    settings = (f"set codes = ( {' '.join(str(code) for code in codes)} )\n"
                f"set steps = {steps}\nset span = {LEVEL_SPAN * ELECTRONS_PER_VOLT:.6g}\n"
                f"set knob = {'vinj_level' if source == 'injection' else 'charge'}\n"
                f"set scale = {1 / scale if source == 'injection' else 1:.9g}\n")
    text = (f"* model thresholds\n{fixture(parameters, vdd)}{detector}"
            f".control\npre_osdi {OSDI}\n{settings}{control}.endc\n.end\n")
    log = ngspice(folder, name, text)
    found = read_figures(log, [f"threshold_code{code}_e" for code in codes])
    finished = len(re.findall(r"(?m)^step:", log))
    if finished != steps * len(codes):
        raise MeasureError(f"{finished} model bisection steps finished, not {steps * len(codes)}")
    return {code: found[f"threshold_code{code}_e"] for code in codes}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model against transistors at {os.environ.get('SIGNOFF_CORNER', '?')}")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; build it with make model")

    # fit the model to the block runs
    figures = block_runs(folder)
    parameters = fit(folder, figures, vdd)
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")

    # same injected threshold search on the model and the transistors
    model = thresholds(folder, parameters, vdd, (0, 15))
    print(f"model thresholds: {model[0]:.1f} e- at code 0, {model[15]:.1f} e- at code 15")
    measured = trim_search.thresholds(Channel(folder, vdd, codes=(0, 15), name="transistors"), (0, 15))
    print(f"transistor thresholds: {measured[0]:.1f} e- at code 0, {measured[15]:.1f} e- at code 15")
    for code in (0, 15):
        error = abs(model[code] / measured[code] - 1) * 100
        print(f"threshold_error_code{code}_pct = {error:.4g}")


if __name__ == "__main__":
    run(main, "model bench failed")
