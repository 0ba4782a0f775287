"""Small-signal prediction"""

import math
from dataclasses import dataclass

import numpy

from trisub.bisection import bisect
from trisub.sizing.equations import EquationError, checked, mcpzc_resistor

# The ac bench reads the gain-bandwidth product as |A(f)| f at this frequency
GBW_FREQUENCY = 1e3

# Largest departure from -20 dB per decade at GBW_FREQUENCY for the product to stand
SLOPE_TOLERANCE = 1.0

POINTS_PER_DECADE = 100
BISECTIONS = 60

# Drawn C_c that the solver searches, in farads, and its grid
SEARCH_RANGE = (1e-15, 1e-9)
SEARCH_POINTS = 121


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """The OTA's small-signal values at one corner.

    gm1 is one input device's share (the whole differential current is gm1 v_in), gm2 is
    g_m9 + k g_m10 with the QFG divider, and ca holds C_QFG in series with the QFG node.
    The mirror pole in Hz sits at the top mirror's gate, which carries half of the signal.
    cc_scale and rc_scale turn the drawn C_c and R_c into this corner's values.
    """

    gm1: float
    ro1: float
    ca: float
    gm2: float
    ro2: float
    cl: float
    mirror_pole: float | None = None
    cc_scale: float = 1.0
    rc_scale: float = 1.0
    name: str = "stage"

    def __post_init__(self):
        try:
            checked(gm1=self.gm1, ro1=self.ro1, ca=self.ca, gm2=self.gm2, ro2=self.ro2, cl=self.cl,
                    cc_scale=self.cc_scale, rc_scale=self.rc_scale)
            if self.mirror_pole is not None:
                checked(mirror_pole=self.mirror_pole)
        except EquationError as error:
            raise PredictionError(f"{self.name}: {error}") from None


@dataclass(frozen=True)
class Prediction:
    name: str
    gain: float
    gbw_hz: float
    slope_db_decade: float
    ugf_hz: float
    pm_deg: float
    poles_hz: tuple
    zeros_hz: tuple

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


def network(stage, cc, rc):
    """G, C and the input vector of (G + sC) v = b v_in; the output is the last node.

    A stage that builds its own network, such as the folded-cascode one, gives it. Otherwise the
    nodes are the top mirror's gate, node A, the node between R_c and C_c, and the output.
    Both stages pull current from their output node, so the DC gain is positive.
    """
    if hasattr(stage, "network"):
        return built_network(stage, cc, rc)
    cc, rc = checked(cc=cc, rc=rc)
    cc, rc = cc * stage.cc_scale, rc * stage.rc_scale
    half = stage.gm1 / 2
    conductance = 1 / rc

    # Mirror node carries half the signal, or none without a mirror pole
    size = 4 if stage.mirror_pole else 3
    mirror, node_a, middle, out = (0, 1, 2, 3) if stage.mirror_pole else (None, 0, 1, 2)
    g = numpy.zeros((size, size))
    c = numpy.zeros((size, size))
    b = numpy.zeros(size)

    # First stage into node A
    if mirror is None:
        b[node_a] = -stage.gm1
    else:
        mirror_gm = stage.gm1
        g[mirror, mirror] = mirror_gm
        c[mirror, mirror] = mirror_gm / (2 * math.pi * stage.mirror_pole)
        b[mirror] = half
        g[node_a, mirror] = mirror_gm
        b[node_a] = -half
    g[node_a, node_a] = 1 / stage.ro1 + conductance
    c[node_a, node_a] = stage.ca

    # R_c then C_c from node A to the output
    g[node_a, middle] = -conductance
    g[middle, node_a] = -conductance
    g[middle, middle] = conductance
    c[middle, middle] = cc
    c[middle, out] = -cc
    c[out, middle] = -cc

    # Second stage
    g[out, node_a] = stage.gm2
    g[out, out] = 1 / stage.ro2
    c[out, out] = stage.cl + cc
    return g, c, b


_last_network = [None]


def built_network(stage, cc, rc):
    """A stage's own network, built once for the last stage and passives asked for.

    The searches call the network hundreds of times with the same stage, and building the
    folded one takes its own solve for the loop's input load.
    """
    last = _last_network[0]
    if last is not None and last[0] is stage and last[1] == (cc, rc):
        return last[2]
    built = stage.network(cc, rc)
    for matrix in built:
        matrix.setflags(write=False)
    _last_network[0] = (stage, (cc, rc), built)
    return built


def response(stage, cc, rc, frequencies):
    """A(j 2 pi f) at each frequency, signed so that A(0) is positive."""
    g, c, b = network(stage, cc, rc)
    s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
    matrices = g[None, :, :] + s[:, None, None] * c[None, :, :]
    solved = numpy.linalg.solve(matrices, numpy.broadcast_to(b[:, None], (len(s), len(b), 1)))[:, -1, 0]
    return solved * math.copysign(1, dc_gain(stage, cc, rc, signed=True))


def dc_gain(stage, cc, rc, signed=False):
    g, _, b = network(stage, cc, rc)
    gain = numpy.linalg.solve(g, b)[-1]
    if gain == 0 or not math.isfinite(gain):
        raise PredictionError(f"{stage.name}: the network has no DC gain")
    return float(gain if signed else abs(gain))


def roots(stage, cc, rc):
    """Poles and zeros in Hz (complex, negative real part in the left half-plane)."""
    g, c, b = network(stage, cc, rc)
    poles = generalised_roots(g, c)
    size = len(b)
    system = numpy.zeros((size + 1, size + 1))
    system[:size, :size] = g
    system[:size, size] = -b
    system[size, size - 1] = 1
    dynamic = numpy.zeros_like(system)
    dynamic[:size, :size] = c
    zeros = generalised_roots(system, dynamic)
    return (tuple(sorted((complex(pole) / (2 * math.pi) for pole in poles), key=abs)),
            tuple(sorted((complex(zero) / (2 * math.pi) for zero in zeros), key=abs)))


def generalised_roots(static, dynamic):
    """The finite s at which static + s dynamic is singular; static must be invertible."""
    values = numpy.linalg.eigvals(numpy.linalg.solve(static, dynamic))
    scale = numpy.max(numpy.abs(values))
    finite = values[numpy.abs(values) > 1e-12 * scale]
    return -1 / finite


def frequency_range(stage, cc, rc):
    poles, zeros = roots(stage, cc, rc)
    corners = [abs(value) for value in poles + zeros if abs(value) > 0]
    return min(corners) / 1e3, max(corners) * 1e3


def unity_gain(stage, cc, rc):
    """(unity-gain frequency in Hz, phase margin in degrees), from the first downward crossing of |A| = 1."""
    gain = dc_gain(stage, cc, rc)
    if gain <= 1:
        raise PredictionError(f"{stage.name}: a DC gain of {gain:.3g} never crosses unity")
    low, high = frequency_range(stage, cc, rc)
    decades = math.log10(high / low)
    frequencies = numpy.logspace(math.log10(low), math.log10(high), int(decades * POINTS_PER_DECADE) + 1)
    values = response(stage, cc, rc, frequencies)
    below = numpy.nonzero(numpy.abs(values) < 1)[0]
    if not len(below):
        raise PredictionError(f"{stage.name}: |A| stays above unity up to {high:.3g} Hz")
    index = int(below[0])
    if index == 0:
        raise PredictionError(f"{stage.name}: |A| is below unity already at {low:.3g} Hz")

    # Bisect the crossing on a log scale
    lower, upper = bisect(lambda exponent: abs(response(stage, cc, rc, [10 ** exponent])[0]) >= 1,
                          math.log10(frequencies[index - 1]), math.log10(frequencies[index]), BISECTIONS)
    ugf = 10 ** ((lower + upper) / 2)

    # Unwrap the phase from below the first pole up to the crossing
    phases = numpy.unwrap(numpy.angle(numpy.append(values[:index], response(stage, cc, rc, [ugf]))))
    if abs(phases[0]) > math.radians(1):
        raise PredictionError(f"{stage.name}: the phase has moved {math.degrees(phases[0]):.2f} deg already at {low:.3g} Hz")
    return ugf, 180 + math.degrees(phases[-1])


def gain_bandwidth(stage, cc, rc):
    """(|A(f)| f, slope in dB per decade) at GBW_FREQUENCY, the slope over a tenth of a decade around it."""
    low, at, high = numpy.abs(response(stage, cc, rc, GBW_FREQUENCY * numpy.array([10 ** -0.05, 1, 10 ** 0.05])))
    return float(at * GBW_FREQUENCY), 20 * math.log10(high / low) / 0.1


def predict(stage, cc, rc):
    """DC gain, the ac bench's gain-bandwidth product, the unity-gain frequency, phase margin, poles and zeros."""
    ugf, pm = unity_gain(stage, cc, rc)
    gbw, slope = gain_bandwidth(stage, cc, rc)
    if abs(slope + 20) > SLOPE_TOLERANCE:
        raise PredictionError(f"{stage.name}: the gain falls {slope:.2f} dB per decade at {GBW_FREQUENCY:g} Hz, "
                              f"not -20, so |A(f)| f is no gain-bandwidth product there")
    poles, zeros = roots(stage, cc, rc)
    return Prediction(stage.name, dc_gain(stage, cc, rc), gbw, slope, ugf, pm, poles, zeros)


def worst(predictions):
    """The prediction with the lowest phase margin."""
    predictions = list(predictions)
    if not predictions:
        raise PredictionError("no predictions to choose the worst from")
    return min(predictions, key=lambda prediction: prediction.pm_deg)


def solve(stages, target_pm_deg, nominal=None):
    """The least drawn C_c, with R_c = (C_L + C_c) / (g_m2 C_c) at the nominal stage, at which every stage meets its target.

    target_pm_deg is one phase margin for every stage, or a mapping of stage names to each one's own.
    Returns (C_c, R_c, the prediction of each stage). The nominal stage is the first unless named.
    """
    stages = list(stages)
    if not stages:
        raise PredictionError("no stages to solve for")
    if isinstance(target_pm_deg, dict):
        if missing := [stage.name for stage in stages if stage.name not in target_pm_deg]:
            raise PredictionError(f"no phase-margin target for {missing[0]}")
        wanted = {stage.name: checked(target_pm_deg=target_pm_deg[stage.name])[0] for stage in stages}
    else:
        (target,) = checked(target_pm_deg=target_pm_deg)
        wanted = {stage.name: target for stage in stages}
    if high := [name for name, value in wanted.items() if not value < 90]:
        raise PredictionError(f"a phase margin of {wanted[high[0]]:g} deg at {high[0]} is out of reach: it is not under 90 deg")
    nominal = nominal or stages[0]

    def margin(cc):
        rc = mcpzc_resistor(nominal.gm2, nominal.cl, cc)
        return min(unity_gain(stage, cc, rc)[1] - wanted[stage.name] for stage in stages)

    # Walk up from the smallest C_c to the first that meets the target
    grid = numpy.logspace(*numpy.log10(SEARCH_RANGE), SEARCH_POINTS)
    best = (-math.inf, None)
    previous = None
    for cc in grid:
        found = margin(cc)
        best = max(best, (found, cc))
        if found >= 0:
            break
        previous = cc
    else:
        raise PredictionError(f"the phase-margin target is out of reach: the best worst-case margin is "
                              f"{best[0]:.2f} deg from its target at C_c = {best[1]:.3g} F")
    if previous is None:
        raise PredictionError(f"the phase-margin target is met already at the smallest C_c searched, {cc:.3g} F")

    # Bisect between the last C_c that missed and the first that met. Keep the test as "not >="
    # and not "<", because a NaN margin must still count as a miss
    lower, upper = bisect(lambda exponent: not margin(10 ** exponent) >= 0,
                          math.log10(previous), math.log10(cc), BISECTIONS)
    cc = 10 ** upper
    rc = mcpzc_resistor(nominal.gm2, nominal.cl, cc)
    return cc, rc, [predict(stage, cc, rc) for stage in stages]


def hand_estimate(stage, cc, rc):
    """The two-pole hand formula, without the mirror pole and the pole of R_c and C_A.

    p1 = 1/(g_m2 r_o1 r_o2 C_c) (equation 33), p2 = g_m2 C_c / (C_A C_L + C_c (C_A + C_L)), the
    fuller form of equation (34), and the zero at 1/(C_c (1/g_m2 - R_c)) (equation 35).
    Returns (ugf in Hz, phase margin in degrees, p1, p2 and the zero in rad/s).
    """
    cc, rc = cc * stage.cc_scale, rc * stage.rc_scale
    gain = stage.gm1 * stage.ro1 * stage.gm2 * stage.ro2
    p1 = 1 / (stage.gm2 * stage.ro1 * stage.ro2 * cc)
    p2 = stage.gm2 * cc / (stage.ca * stage.cl + cc * (stage.ca + stage.cl))
    difference = 1 / stage.gm2 - rc
    zero = 1 / (cc * difference) if difference else math.inf

    def magnitude(omega):
        return gain * math.hypot(1, omega / zero) / (math.hypot(1, omega / p1) * math.hypot(1, omega / p2))

    lower, upper = math.log10(p1), math.log10(p2) + 3
    if magnitude(10 ** lower) < 1 or magnitude(10 ** upper) > 1:
        raise PredictionError(f"{stage.name}: the hand formula finds no unity crossing between p1 and 1000 p2")
    lower, upper = bisect(lambda exponent: magnitude(10 ** exponent) >= 1, lower, upper, BISECTIONS)
    omega = 10 ** ((lower + upper) / 2)
    pm = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2) + math.atan(omega / zero))
    return omega / (2 * math.pi), pm, p1, p2, zero
