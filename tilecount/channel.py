"""Injected thresholds of one transistor channel, from one loaded circuit"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import Spice
from .waves import MeasureError, check_settings, circuit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_search.sp"
ELECTRONS_PER_VOLT = 2.992e-15 / 1.602177e-19
AMP = "xdut.xcore.amp_out"
BL = "xdut.xcore.bl"
VTH = "vth"

# The strobe rises at 20 ns. A threshold run stops at the first edge of out, or at 220 ns, by which
# the injected peak (about 70 ns after the strobe) has passed and a comparator that fires near its
# threshold has fired (about 105 ns after the strobe at typical).
STROBE = 20e-9
WINDOW = 220e-9
RETRY_STEPS = (5e-9, 1e-9, 0.5e-9)
SAVES = f"save out vref {AMP} {BL}"

# A rest level of amp_out this far from vref marks a false operating point of the Krummenacher loop.
OFFSET_LIMIT = 10e-3

# injection level of the datasheet, 0 V to 0.35 V
MAX_ELECTRONS = 0.35 * ELECTRONS_PER_VOLT

# The threshold runs take ngspice's default reltol and trtol in place of the fixture's tighter ones,
# which halves their time; both give the same thresholds within 0.3 e- (sample 1 at typical, 581.6 e-
# and 581.8 e- at code 0). With trtol=7 a strobe now and then stops with "timestep too small" at an
# edge, and fires() reruns it with finer steps (4 of about 3600 strobes in the CI run of dc594ee).
OPTIONS = ".option reltol=1e-3 trtol=7\n"

# The first operating points give direct Newton 100 iterations and then step the sources, which
# takes about a third of the time of gmin stepping. Source stepping can also settle on a false point
# of the Krummenacher loop, so a point with amp_out far from vref is found again by gmin stepping.
START_OPTIONS = ".option itl1=100 gminsteps=-1\n"

# step of the DC sweep of a code bit's high level
CODE_STEP = 0.1


class FiresAtRest(MeasureError):
    """The comparator fires with no injected charge: the threshold lies below zero."""


@dataclass
class Strobe:
    """One injection: its level (e-), whether out fired, amp_out's peak above its rest (V), when
    the run ended (s), at out's first edge if it fired, and how far bl had risen above its rest at
    amp_out's peak (V)."""
    electrons: float
    fired: bool
    peak: float
    end: float = 0.0
    coupled: float = 0.0


def code_bits(code):
    """The four bits of a trim code, LSB first."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise MeasureError(f"trim code {code!r} is not an integer from 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def nodeset(voltages):
    """.nodeset cards from {node: voltage}."""
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(voltages.items()))


class Channel:
    """The channel of the run's corner and sample in ngspice, held at one of a few trim codes.

    Every analysis starts from an operating point given as a nodeset, because an operating point
    found from nothing takes long and can land on a false point of the Krummenacher loop. The
    circuit is built with every code bit set and reaches a code by driving the bits' high levels
    (vcode0 to vcode3) to 0 V or -vdd. A first build finds each code's operating point by source stepping, and a
    second build holds them all as nodesets, of which one parameter picks the code's.
    """

    def __init__(self, folder, vdd, codes=(0, 15), name="channel", deck=DECK):
        self.folder = Path(folder)
        self.vdd = vdd
        self.spice = Spice(folder, name)
        self.deck = deck
        self.name = name
        self.codes = tuple(codes)
        self.strobes = []

        # find each code's operating point from nothing
        check_settings(self.spice.load(f"{name}_start", circuit(f"{name}: operating points", self._body() + START_OPTIONS)))
        points = {}
        for code in self.codes:
            self._drive(code)
            points[code] = self._first_point(code)

        # build it again with a nodeset for each code, the first one held
        cards = []
        for node in sorted(points[self.codes[0]]):
            choice = f"{points[self.codes[0]][node]:.9g}"
            for position, code in enumerate(self.codes[1:], start=1):
                choice = f"(held == {position} ? {points[code][node]:.9g} : {choice})"
            cards.append(f".nodeset v({node})={{{choice}}}\n")
        self.spice.command("remcirc")
        check_settings(self.spice.load(name, circuit(f"{name}: codes {', '.join(map(str, self.codes))} held",
                                                     self._body() + ".param held=0\n" + "".join(cards))))
        self.points = points
        self.code = self.codes[0]
        self._drive(self.code)
        self.rest = self._checked(self._operating_point(), self.code)
        self.fresh = True

    def _body(self):
        return f".include {self.deck}\n{OPTIONS}.param c0=1 c1=1 c2=1 c3=1\n"

    def _drive(self, code):
        """Drive the code bits to code."""
        for index, bit in enumerate(code_bits(code)):
            self.spice.command(f"alter vcode{index} dc={0 if bit else -self.vdd:.6g}")

    def _first_point(self, code):
        """Operating point from nothing by source stepping, or else by gmin stepping."""
        try:
            return self._checked(self._operating_point(), code)
        except MeasureError as error:
            print(f"{self.name}: {error}; operating point at code {code} again by gmin stepping")
            self.spice.command("option gminsteps=0")
            point = self._checked(self._operating_point(), code)
            self.spice.command("option gminsteps=-1")
            return point

    def _last_point(self):
        """{node: voltage} at the last point of a DC sweep."""
        voltages = {}
        for name in self.spice.names():
            if "#" in name or name in ("v-sweep", "i-sweep"):
                continue
            voltages[name] = float(self.spice.vector(name)[-1])
        if AMP not in voltages:
            raise MeasureError("the sweep saved no node voltages")
        return voltages

    def _operating_point(self):
        self.spice.command("op")
        return self.spice.node_voltages()

    def _checked(self, voltages, code):
        offset = voltages[AMP] - voltages["vref"]
        if abs(offset) > OFFSET_LIMIT:
            raise MeasureError(f"no true operating point at code {code}, amp_out lies {offset * 1e3:.1f} mV from vref")
        return voltages

    def set_code(self, code):
        """Hold the channel at code, one of the codes it was built with, from a fresh state.

        A DC sweep or a run that latched the counter leaves the circuit in another state, from
        which the next operating point would start, so every change rebuilds it with reset, which
        also undoes every alter.
        """
        if code not in self.codes:
            raise MeasureError(f"{self.name}: code {code} has no operating point of its own")
        if code == self.code and self.fresh:
            return self.rest
        self.spice.command(f"alterparam held={self.codes.index(code)}")
        self.spice.command("reset")
        self._drive(code)
        self.code = code
        self.rest = self._checked(self._operating_point(), code)
        self.fresh = True
        return self.rest

    def levels(self, codes):
        """bl above vth at each code of one bit, in V, each from a DC sweep of that bit's high level
        up from -vdd at code 0. The channel is held at code 0 and left needing a rebuild."""
        self.set_code(0)
        found = {}
        for code in codes:
            bits = code_bits(code)
            if sum(bits) != 1:
                raise MeasureError(f"{self.name}: code {code} is not a single bit")
            self._drive(0)
            self.fresh = False
            self.spice.command(f"dc vcode{bits.index(1)} {-self.vdd:.6g} 0 {CODE_STEP}")
            voltages = self._last_point()
            found[code] = voltages[BL] - voltages[VTH]
        self._drive(0)
        return found

    def detector_peak(self, electrons):
        """amp_out's peak above its rest (V) for a detector pulse of electrons at the code held,
        with no injection."""
        self.spice.command("alter vvinj dc=0")
        self.spice.command(f"alter vdetector dc={electrons:.6g}")
        try:
            self.spice.command(SAVES)
            self.spice.command(f"tran 10n {WINDOW:.6g} 0 {RETRY_STEPS[0]:.3g}")
            self.spice.command("delete all")
            time = self.spice.vector("time")
            amp = self.spice.vector(AMP) - self.spice.vector("vref")
            if time[-1] < WINDOW * (1 - 1e-6):
                raise MeasureError(f"{self.name}: the detector run stopped at {time[-1] * 1e9:.1f} ns")
            return float(np.max(amp[time >= STROBE]) - amp[0])
        finally:
            self.spice.command("destroy all")
            self.spice.command("alter vdetector dc=0")

    def fires(self, electrons):
        """Inject electrons (nominal Cinj times vinj) and return the Strobe."""
        if not 0 <= electrons <= MAX_ELECTRONS:
            raise MeasureError(f"{self.name}: {electrons:.0f} e- lies outside the injection range")
        self.spice.command(f"alter vvinj dc={electrons / ELECTRONS_PER_VOLT:.9g}")
        for attempt, step in enumerate(RETRY_STEPS, start=1):
            try:
                self.spice.command(SAVES)
                self.spice.command(f"stop when v(out) > {self.vdd / 2:.6g}")
                self.spice.command(f"tran 10n {WINDOW:.6g} 0 {step:.3g}")
                self.spice.command("delete all")
                strobe = self._judge(electrons)
            except MeasureError as error:
                self.spice.command("delete all")
                if attempt == len(RETRY_STEPS):
                    raise
                # The reason goes to the log only: it holds ngspice's own words for a run that this
                # retry may still finish.
                with open(self.spice.log_path, "a") as log:
                    log.write(f"retry: {error}\n")
                print(f"{self.name}: retry at {electrons:.1f} e- with {RETRY_STEPS[attempt] * 1e9:.1f} ns steps "
                      f"after a run that did not finish, see {self.spice.log_path.name}")
                continue
            self.strobes.append(strobe)
            self.spice.command("destroy all")
            return strobe

    def _judge(self, electrons):
        time = self.spice.vector("time")
        out = self.spice.vector("out")
        amp = self.spice.vector(AMP) - self.spice.vector("vref")
        rest = float(amp[0])
        if abs(rest) > OFFSET_LIMIT:
            raise MeasureError(f"false operating point, amp_out rests {rest * 1e3:.1f} mV from vref")
        fired = bool(out[-1] > self.vdd / 2)
        if not fired and time[-1] < WINDOW * (1 - 1e-6):
            raise MeasureError(f"the run stopped at {time[-1] * 1e9:.1f} ns")
        after = np.nonzero(time >= STROBE)[0]
        if not len(after):
            return Strobe(electrons, fired, 0.0, float(time[-1]))
        top = after[np.argmax(amp[after])]
        bl = self.spice.vector(BL)
        return Strobe(electrons, fired, float(amp[top] - rest), float(time[-1]), float(bl[top] - bl[0]))


def bisect(channel, estimate, width, resolution, known=()):
    """Injected threshold (e-) near estimate, from the strobes in known and new ones.

    The window estimate +- width is widened, doubling each time, while the threshold lies outside
    it, and then halved until it is at most resolution wide. Returns its middle.
    """
    low = max((strobe.electrons for strobe in known if not strobe.fired), default=None)
    high = min((strobe.electrons for strobe in known if strobe.fired), default=None)
    level = estimate
    while True:
        if low is not None and high is not None:
            if low >= high:
                raise MeasureError(f"{channel.name}: fired at {high:.1f} e- but not at {low:.1f} e-")
            if high - low <= resolution:
                return (low + high) / 2
        if level is None or (low is not None and level <= low) or (high is not None and level >= high):
            if low is None:
                if high <= 0:
                    raise FiresAtRest(f"{channel.name}: fires with no injection at code {getattr(channel, 'code', '?')}")
                level = max(high - width, 0.0)
                width *= 2
            elif high is None:
                if low >= MAX_ELECTRONS:
                    raise MeasureError(f"{channel.name}: does not fire at the top of the injection range")
                level = min(low + width, MAX_ELECTRONS)
                width *= 2
            else:
                level = (low + high) / 2
        strobe = channel.fires(level)
        if strobe.fired:
            high = level
        else:
            low = level
        level = None
