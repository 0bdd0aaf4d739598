import math

from scipy.optimize import brentq

from . import elin

# the cell of the reference paper's Fig. 6 at I_T1 = 5 uA: 8 input units, output slices of 2, 2, 4 and 8 units
TAIL_CURRENT = 5e-6
INPUT_UNITS = 8
SLICES = (2, 2, 4, 8)
# weight code: output units on OUTP and OUTN
WEIGHTS = {"0.25": 2, "0.5": 4, "1": 8, "2": 16}
SIGNAL = [-2.5e-6, -1.25e-6, 0.0, 1.25e-6, 2.5e-6]
TOLERANCE = 1e-7


class ModelError(Exception):
    pass


def _softplus(argument):
    return argument + math.log1p(math.exp(-argument)) if argument > 0 else math.log1p(math.exp(argument))


def device_current(curve, beta, gate, drain, source, bulk=0.0):
    """Drain current of an NMOS-like device from its fitted curve, forward less reverse, so it holds in triode too.
    The threshold carries the body effect of source above bulk, and the drain term acts at V_DS."""
    if drain < source:
        return -device_current(curve, beta, gate, source, drain, bulk)
    body = math.sqrt(curve["phi"] + max(source - bulk, 0.0)) - math.sqrt(curve["phi"])
    threshold = curve["vth"] + curve["gamma"] * body
    slope = curve["n"] * curve["ut"]
    forward = _softplus((gate - source - threshold) / (2 * slope))
    reverse = _softplus((gate - source - threshold - curve["n"] * (drain - source)) / (2 * slope))
    channel = 2 * beta * slope ** 2 * (forward ** 2 - reverse ** 2) / (1 + curve["theta"] * 2 * slope * forward)
    shifted = dict(curve, vth=threshold)
    return channel * elin.drain_factor(shifted, gate - source, drain - source)


class Group:
    """units equal units in parallel, each a plain device or a self-cascode of a bottom and a wider top device."""

    def __init__(self, fits, corner, kind, unit, units):
        self.units = units
        self.parts = []
        for part in (unit["bottom"], unit["top"]) if "bottom" in unit else (unit,):
            try:
                curve = fits["corners"][corner]["devices"][kind][f"{part['l']:g}"]["curve"]
            except KeyError:
                raise ModelError(f"no {kind} fit at l={part['l']:g} for corner {corner}") from None
            self.parts.append((curve, curve["beta"] * part["w"] / fits["width"] * units))

    def current(self, gate, drain, source, bulk=0.0):
        if len(self.parts) == 1:
            curve, beta = self.parts[0]
            return device_current(curve, beta, gate, drain, source, bulk)
        (bottom, bottom_beta), (top, top_beta) = self.parts
        if drain <= source:
            return 0.0

        def balance(middle):
            return (device_current(bottom, bottom_beta, gate, middle, source, bulk)
                    - device_current(top, top_beta, gate, drain, middle, bulk))

        middle = brentq(balance, source, drain, xtol=TOLERANCE)
        return device_current(bottom, bottom_beta, gate, middle, source, bulk)

    def diode(self, current, source=0.0):
        """Gate voltage of the group diode-connected above source, carrying current."""
        def excess(gate):
            return self.current(gate, gate, source) - current
        high = source + 2.5
        if excess(high) < 0:
            raise ModelError(f"{current:g} A needs more than 2.5 V on a diode")
        return brentq(excess, source, high, xtol=TOLERANCE)

    def transconductance(self, current, source=0.0, step=1e-4):
        """Small-signal conductance of the diode-connected group at current."""
        gate = self.diode(current, source)
        upper = self.current(gate + step, gate + step, source)
        return (upper - self.current(gate - step, gate - step, source)) / (2 * step)


class Cell:
    """The weighting cell at one corner: pair units (F^-1 and F), tail units, outputs held at a voltage."""

    def __init__(self, fits, corner, pair, tail):
        self.corner = corner
        self.supply = fits["corners"][corner]["vdd"]
        self.input_tail = Group(fits, corner, "nmos", tail, INPUT_UNITS)
        self.input_pair = Group(fits, corner, "nmos", pair, INPUT_UNITS)
        self.slices = {units: (Group(fits, corner, "nmos", tail, units), Group(fits, corner, "nmos", pair, units))
                       for units in set(SLICES)}

    def inputs(self, signal):
        """SI, INP and INN with I_T1/2 + signal/2 into INP and I_T1/2 - signal/2 into INN."""
        common = self.input_tail.diode(TAIL_CURRENT)
        positive = self.input_pair.diode(TAIL_CURRENT / 2 + signal / 2, common)
        negative = self.input_pair.diode(TAIL_CURRENT / 2 - signal / 2, common)
        return common, positive, negative

    def slice_output(self, units, common, positive, negative, output):
        """OUTP less OUTN current of one slice, with both outputs held at output."""
        tail, pair = self.slices[units]

        def balance(source):
            return (tail.current(common, source, 0.0)
                    - pair.current(positive, output, source) - pair.current(negative, output, source))

        source = brentq(balance, 0.0, min(positive, negative, output), xtol=TOLERANCE)
        return pair.current(positive, output, source) - pair.current(negative, output, source), source

    def gain(self, weight, output):
        """Least-squares slope of the output difference current against the input over SIGNAL."""
        outputs = []
        for signal in SIGNAL:
            common, positive, negative = self.inputs(signal)
            total, left = 0.0, WEIGHTS[weight]
            for units in SLICES:
                if left <= 0:
                    break
                difference, _ = self.slice_output(units, common, positive, negative, output)
                total += difference
                left -= units
            outputs.append(total)
        return elin.slope(SIGNAL, outputs)

    def gain_error(self, weight, output):
        """Magnitude of the gain's deviation from the nominal weight, in %."""
        return abs(self.gain(weight, output) / float(weight) - 1) * 100

    def line_voltage(self):
        """Input node voltage at the top of the input range (+0.5 I_T1, so 3.75 uA into INP)."""
        _, positive, _ = self.inputs(TAIL_CURRENT / 2)
        return positive
