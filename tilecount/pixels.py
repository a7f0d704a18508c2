"""Model pixel of one mismatch sample, trimmed by the search logic through d_cosim"""

import os
import re
from pathlib import Path

from scipy.optimize import brentq

from . import model, trim_search
from .channel import BL, VTH, Channel
from .waves import MeasureError, run

ROOT = model.ROOT
BENCH = ROOT / "benches" / "pixels"
LOGIC = ROOT / "build" / "cosim" / "search_cosim.vvp"
TARGET = 1500
CODES = range(16)
OFFSET_ROUNDS = 8
OFFSET_TOLERANCE = 1.0
SEARCH_READ_US = 11.9

# mismatch sections of the kit's corner libraries
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.M)


def nominal_header(folder):
    """A copy of the sample's header with the corner's plain models, for the block runs.

    The model's parameters of the corner come from block runs without mismatch. The pixel's own
    offset, DAC steps and injection ratio come from the channel with the sample's mismatch.
    """
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    plain, count = MISMATCH.subn(r"\1", text)
    if count == 0:
        raise MeasureError("the sample's header names no mismatch section")
    path = folder / "nominal_header.spice"
    path.write_text(plain)
    return path


def pixel_parts(channel):
    """DAC levels and the injection ratio of the sample's own channel, in its mismatch.

    The ratio is taken at code 15, where no pixel's threshold comes near 300 e-, because a pulse of
    out kicks amp_out and spoils the peak.
    """
    rest = channel.points[0]
    parts = {"level_0_mv": (rest[BL] - rest[VTH]) * 1e3}
    parts.update({f"level_{code}_mv": level * 1e3 for code, level in channel.levels((1, 2, 4, 8)).items()})
    channel.set_code(15)
    strobe = channel.fires(300)
    if strobe.fired:
        raise MeasureError("the channel fired on 300 e- at code 15")
    parts["injected_peak_mv"] = strobe.peak * 1e3
    parts["detector_peak_mv"] = channel.detector_peak(300) * 1e3
    return parts


def fit_offset(folder, parameters, vdd, measured, volts_per_electron):
    """The pixel's comparator offset that puts the model's threshold at code 0 on the transistors'.

    The threshold moves almost linearly with the offset, by the inverse of the peak gain, so steps
    of that slope bracket the target quickly, and Brent's method closes the bracket.
    """
    parameters = dict(parameters)

    def error(offset):
        parameters["voff"] = offset
        return model.thresholds(folder, parameters, vdd, (0,), name="offset")[0] - measured

    # bracket the target
    offset = parameters["voff"]
    found = error(offset)
    step = -found * volts_per_electron
    for round_number in range(OFFSET_ROUNDS):
        if abs(found) < OFFSET_TOLERANCE:
            return parameters
        other = offset + step
        beyond = error(other)
        if (beyond > 0) != (found > 0):
            break
        offset, found, step = other, beyond, 2 * step
    else:
        raise MeasureError(f"the offset fit left the model {found:.1f} e- from the transistors at code 0")

    # close it
    tolerance = OFFSET_TOLERANCE * volts_per_electron / 4
    offset = brentq(error, min(offset, other), max(offset, other), xtol=tolerance, maxiter=4 * OFFSET_ROUNDS)
    left = error(offset)
    if abs(left) > OFFSET_TOLERANCE:
        raise MeasureError(f"the offset fit left the model {left:.1f} e- from the transistors at code 0")
    print(f"offset fit: {offset * 1e3:.3f} mV")
    return parameters


def nearest_code(swept, target=TARGET):
    """The code whose threshold lies nearest the target, the lower code on a tie."""
    if sorted(swept) != list(CODES):
        raise MeasureError(f"the sweep has codes {sorted(swept)}, not 0 to 15")
    return min(CODES, key=lambda code: (abs(swept[code] - target), code))


def search(folder, parameters, vdd, charge):
    """Code that trim_search.sv finds on the model pixel, with charge (e-) injected at each step."""
    level = charge / model.ELECTRONS_PER_VOLT
    text = ("* threshold search on the model pixel\n"
            f"{model.model_card(parameters)}"
            f".model search_logic d_cosim simulation=\"ivlng\" sim_args=[\"{LOGIC}\"] delay=100p\n"
            f".param vdd={vdd}\n"
            f"{(BENCH / 'search.cir').read_text()}"
            f"vvinj vinj_s 0 {level:.9g}\n"
            f".control\npre_osdi {model.OSDI}\n{(BENCH / 'search.ctl').read_text()}.endc\n.end\n")
    log = model.ngspice(folder, "search", text)
    found = model.read_figures(log, ("code", "finished_us"))
    code = round(found["code"])
    if abs(found["code"] - code) > 0.01 or not 0 <= code <= 15:
        raise MeasureError(f"the search ended on {found['code']:.3f}, not a code")
    if found["finished_us"] > SEARCH_READ_US:
        raise MeasureError(f"the search finished at {found['finished_us']:.2f} us, after its code was read")
    return code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model pixel at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}")
    for path in (model.OSDI, LOGIC):
        if not path.is_file():
            raise MeasureError(f"{path} is missing; build it with make model")

    # fit the corner's model to nominal block runs
    figures = model.block_runs(folder, header=nominal_header(folder))
    corner = model.fit(folder, figures, vdd)
    nominal = model.thresholds(folder, corner, vdd, (0, 15), name="nominal")
    lsb = (nominal[15] - nominal[0]) / 15
    print(f"corner model: {nominal[0]:.1f} e- at code 0, {nominal[15]:.1f} e- at code 15, LSB {lsb:.1f} e-")

    # measure the sample's own channel
    channel = Channel(folder, vdd, codes=(0, 15), name="transistors")
    threshold = trim_search.thresholds(channel, codes=(0,))[0]
    parts = pixel_parts(channel)
    ratio = parts["injected_peak_mv"] / parts["detector_peak_mv"]
    print(f"transistor threshold: {threshold:.1f} e- at code 0, injection ratio {ratio:.4f}")

    # build the model pixel
    pixel = dict(corner)
    pixel["cinj"] = ratio * model.CINJ_NOMINAL
    pixel["vth"] = corner["vth"] - figures["level_0_mv"] * 1e-3 + parts["level_0_mv"] * 1e-3
    for bit in range(4):
        pixel[f"step{bit}"] = (parts[f"level_{2 ** bit}_mv"] - parts["level_0_mv"]) * 1e-3
    volts_per_electron = figures["peak2000_mv"] * 1e-3 / 2000 * ratio
    pixel = fit_offset(folder, pixel, vdd, threshold, volts_per_electron)

    # search with 1500 e- and half an LSB, and sweep every code
    found = search(folder, pixel, vdd, TARGET + lsb / 2)
    swept = model.thresholds(folder, pixel, vdd, CODES, name="sweep")
    nearest = nearest_code(swept)
    print(f"search code {found}, nearest code {nearest} "
          f"({swept[nearest]:.1f} e- injected; {swept[found]:.1f} e- at the search code)")

    # thresholds in detector charge
    detector = model.thresholds(folder, pixel, vdd, sorted({found, 8}), source="detector", name="detector")
    print(f"trimmed_threshold_e = {detector[found]:.6g}")
    print(f"untrimmed_threshold_e = {detector[8]:.6g}")
    print(f"search_error_lsb = {abs(found - nearest)}")


if __name__ == "__main__":
    run(main, "pixels bench failed")
