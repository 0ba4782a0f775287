"""Operating-point checks at every corner"""

import dataclasses
import math

import numpy

# Harmonics that the THD row sums, second to fifth
HARMONICS = (2, 3, 4, 5)

# THD limit of the specification as an amplitude ratio
THD_LIMIT = 1e-3


class CheckError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Check:
    """One figure against its limit at one corner; margin is positive where it holds."""
    corner: str
    name: str
    value: float
    limit: float
    unit: str
    margin: float

    @property
    def holds(self):
        return self.margin >= 0


def finite(values, what):
    array = numpy.asarray(values, dtype=float)
    if array.size == 0 or not numpy.isfinite(array).all():
        raise CheckError(f"{what} holds no values or values that are not finite")
    return array


def at_most(corner, name, value, limit, unit):
    value = float(finite([value], f"{corner} {name}")[0])
    return Check(corner, name, value, limit, unit, limit - value)


def at_least(corner, name, value, limit, unit):
    value = float(finite([value], f"{corner} {name}")[0])
    return Check(corner, name, value, limit, unit, value - limit)


def worst_point(values, inputs, greatest=True):
    """(value, input) at the greatest or least value of a sweep, the first on a tie."""
    values, inputs = finite(values, "the sweep"), finite(inputs, "the sweep's input")
    if values.shape != inputs.shape:
        raise CheckError(f"the sweep has {values.size} values for {inputs.size} inputs")
    index = int(numpy.argmax(values) if greatest else numpy.argmin(values))
    return float(values[index]), float(inputs[index])


def supply_current(corner, idd, inputs, limit_na):
    """The supply current at the worst common mode of the sweep, in nA, against its limit."""
    value, place = worst_point(numpy.asarray(idd) * 1e9, inputs)
    return at_most(corner, "supply_current", value, limit_na, "nA"), place


def saturation(corner, name, vsd, saturation_voltage, margin=0.0):
    """The least V_SD of a device over the sweep against its saturation voltage plus a mismatch margin."""
    least = float(finite(vsd, f"{corner} V_SD of {name}").min())
    return at_least(corner, f"vsd_{name.lower()}", least, saturation_voltage + margin, "V")


def qfg_offset(corner, offset, limit, label="qfg_offset"):
    """|V(qfg) - V_BN| against its limit, in V."""
    value = float(finite([offset], f"{corner} {label}")[0])
    return Check(corner, label, value, limit, "V", limit - abs(value))


def headroom(corner, vsg9, saturation_m8, saturation_m8c, margin):
    """V_SG9 against V_SDsat(M8) + V_SDsat(M8C) + the margin (the top cascode's headroom)."""
    return at_least(corner, "vsg9_headroom", vsg9, saturation_m8 + saturation_m8c + margin, "V")


def rising_slew(corner, tail_current, cc, c_tail, limit):
    """I_tail / (C_c + C_tail), in V/s, against its limit."""
    for value, label in ((tail_current, "I_tail"), (cc, "C_c"), (c_tail, "C_tail")):
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"{corner}: {label} = {value} cannot give a slew rate")
    return at_least(corner, "slew_rise", tail_current / (cc + c_tail), limit, "V/s")


def handover(inputs, switch_current, tail_current):
    """The input at which the switch carries half of the tail, interpolated in the sweep, or None outside it."""
    inputs, share = finite(inputs, "the sweep's input"), finite(switch_current, "the switch current") / tail_current
    if inputs.shape != share.shape:
        raise CheckError(f"the sweep has {share.size} switch currents for {inputs.size} inputs")
    above = numpy.flatnonzero(share >= 0.5)
    if share[0] >= 0.5 or above.size == 0:
        return None
    high = int(above[0])
    low = high - 1
    weight = (0.5 - share[low]) / (share[high] - share[low])
    return float(inputs[low] + weight * (inputs[high] - inputs[low]))


def step_harmonics(position):
    """Harmonic amplitudes, second to fifth, of a unit step in the follower's offset at a position of the sine.

    position is the step's input over the sine's amplitude, from -1 to 1. The output then holds the
    rectangular wave dV u(sin(t) - position), whose k-th harmonic is 2 dV sin(k acos(position)) / (k pi).
    """
    if not -1 < position < 1:
        raise CheckError(f"a step at {position:g} of the amplitude lies outside the sine")
    angle = math.acos(position)
    return [2 * abs(math.sin(order * angle)) / (order * math.pi) for order in HARMONICS]


def offset_step_bound(midpoint, centre, amplitude):
    """The largest offset step across the hand-over that keeps THD at its limit, in V; no bound where the sine never crosses it."""
    if midpoint is None or abs(midpoint - centre) >= amplitude:
        return math.inf
    harmonics = step_harmonics((midpoint - centre) / amplitude)
    return THD_LIMIT * amplitude / math.sqrt(sum(value * value for value in harmonics))
