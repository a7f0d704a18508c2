"""Trim search: injected thresholds at codes 0 and 15 of one corner and mismatch sample"""

import math
import os
from pathlib import Path

from .channel import AMP, BL, Channel, FiresAtRest, bisect
from .waves import MeasureError, run

TARGET = 1500
CODES = (0, 15)
LOW_CODES = (3, 15)

# Each threshold is bracketed to 10 e-, under a tenth of a trim step (about 130 e-), and quoted as
# the middle of its bracket.
RESOLUTION = 10

# A first strobe is placed from the DC margin of bl over amp_out and a guess of the peak gain and of
# what the comparator needs beyond that margin (its offset, its delay and the share of the pulse that
# its input pair couples onto bl). The window around the first threshold covers about twice the
# spread of the comparator's offset. A later code differs from the first mainly in how much of its
# larger peak reaches bl, which the quiet strobes of the first code show, so its window is narrow.
# A window that misses is widened.
GAIN_GUESS = 10e-6
NEED_GUESS = 0.2e-3
FIRST_WIDTH = 250
NEXT_WIDTH = 20


def gain_of(strobe):
    """amp_out's peak per injected electron of a strobe, in V."""
    if strobe.electrons <= 0 or strobe.peak <= 0:
        raise MeasureError(f"no peak gain from a strobe of {strobe.electrons:.1f} e- with a peak of {strobe.peak * 1e3:.3f} mV")
    return strobe.peak / strobe.electrons


def estimate(margin, gain, reference=None):
    """Injected charge (e-) at which the peak meets what the comparator needs at this margin (V).

    reference is (need, peak, share) at a threshold already found: what the peak needed beyond
    the margin (V), the peak (V) and the share of the peak that reached bl; None for the first.
    """
    if reference is None:
        return (margin + NEED_GUESS) / gain
    need, peak, share = reference
    return (margin + need - share * peak) / (gain * (1 - share))


def thresholds(channel, codes=CODES):
    """Injected threshold (e-) of the channel at each code, in the order given."""
    found = {}
    reference = None
    gain = GAIN_GUESS
    for code in codes:
        channel.set_code(code)
        margin = channel.rest[BL] - channel.rest[AMP]
        start = len(channel.strobes)

        # The first code places one strobe to learn the gain, the others take the gain found.
        known = []
        if reference is None:
            first = channel.fires(max(estimate(margin, gain), 0.0))
            known.append(first)
            if not first.fired:
                gain = gain_of(first)
            threshold = bisect(channel, estimate(margin, gain), FIRST_WIDTH, RESOLUTION, known=known)
        else:
            threshold = bisect(channel, estimate(margin, gain, reference), NEXT_WIDTH, RESOLUTION)

        # take the gain and the coupled share from the quiet strobe nearest the threshold
        quiet = [strobe for strobe in channel.strobes[start:] if not strobe.fired]
        if not quiet:
            raise MeasureError(f"code {code}: no strobe below the threshold of {threshold:.1f} e-")
        nearest = max(quiet, key=lambda strobe: strobe.electrons)
        gain = gain_of(nearest)
        peak = gain * threshold
        if reference is None:
            reference = (peak - margin, peak, nearest.coupled / nearest.peak)
        print(f"code {code}: bl {margin * 1e3:.3f} mV above amp_out, peak gain {gain * 1e6:.3f} uV/e-, "
              f"peak at threshold {peak * 1e3:.3f} mV, threshold {threshold:.1f} e- from "
              f"{len(channel.strobes) - start} strobes")
        found[code] = threshold
    return found


def target_code(found, target=TARGET):
    """Code at which the threshold reaches target, by linear interpolation between the lowest and
    the highest code measured."""
    low, high = min(found), max(found)
    if found[high] <= found[low]:
        raise MeasureError(f"the threshold does not rise with the code ({found[low]:.1f} e- at {low}, "
                           f"{found[high]:.1f} e- at {high})")
    return low + (high - low) * (target - found[low]) / (found[high] - found[low])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        found = thresholds(Channel(folder, vdd, name="trim"))
    except FiresAtRest as error:
        # The pixel's offset puts its threshold at code 0 below zero, where no injection reaches,
        # so the interpolation starts from the lowest code at which it rests quiet.
        print(f"{error}; thresholds at codes {LOW_CODES[0]} and 15")
        found = thresholds(Channel(folder, vdd, codes=LOW_CODES, name="trim_low"), LOW_CODES)
    code = target_code(found)
    if not math.isfinite(code):
        raise MeasureError("no target code")
    for low in sorted(found):
        print(f"threshold_code{low}_e = {found[low]:.6g}")
    print(f"target_code = {code:.6g}")


if __name__ == "__main__":
    run(main, "trim search failed")
