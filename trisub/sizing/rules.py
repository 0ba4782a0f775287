"""Table rules of the sizer"""

import math

from trisub import spice
from trisub.bisection import bisect
from trisub.gmid import table
from trisub.gmid.grid import TableError

BISECTIONS = 50

# The saturated line runs through the currents at these two V_DS (V_SD for the PMOS) at one gate voltage
SATURATED_VDS = (0.4, 0.6)


class RuleError(ValueError):
    pass


def finger_current(model, process, temp, w, l, vds, gm_id, vsb=0.0):
    """The drain current of one finger at a gm/ID, in A."""
    try:
        return table.lookup(model, process, temp, l, w, vds, vsb, gm_id=gm_id)["id"]
    except TableError as error:
        raise RuleError(f"{model} {w:g}/{l:g} at gm/ID {gm_id:g} S/A: {error}") from None


def slope_factor(model, process, temp, w, l, vds, vsb=0.0):
    """n of one finger at its bias, from the weak-inversion maximum of its table curve."""
    try:
        return table.slope_factor(model, process, temp, l, w, vds, vsb)
    except TableError as error:
        raise RuleError(f"{model} {w:g}/{l:g}: no slope factor: {error}") from None


def level_gm_id(model, process, temp, w, l, vds, level, vsb=0.0):
    """The gm/ID of an inversion level, the level over n U_T."""
    if not (math.isfinite(level) and 0 < level < 1):
        raise RuleError(f"an inversion level of {level} must lie between 0 and 1")
    n = slope_factor(model, process, temp, w, l, vds, vsb)
    return level / (n * spice.thermal_voltage(temp))


def point_at_current(model, process, temp, w, l, vds, current, vsb=0.0):
    """The table point of one finger that carries a current, found by bisection on V_GS."""
    if not (math.isfinite(current) and current > 0):
        raise RuleError(f"a finger current of {current} A cannot be looked up")
    try:
        curve = table.load(model, process, temp).curve(l, w, vds, vsb)
    except TableError as error:
        raise RuleError(str(error)) from None
    low, high = float(curve.vgs[0]), float(curve.vgs[-1])
    try:
        if curve.at_vgs(high)["id"] < current:
            raise RuleError(f"{model} {w:g}/{l:g} carries under {current * 1e9:.4g} nA a finger even at V_GS {high:g} V")
        if curve.at_vgs(low)["id"] > current:
            raise RuleError(f"{model} {w:g}/{l:g} carries over {current * 1e9:.4g} nA a finger already at V_GS {low:g} V")
        low, high = bisect(lambda vgs: curve.at_vgs(vgs)["id"] < current, low, high, BISECTIONS)
        return curve.at_vgs((low + high) / 2)
    except TableError as error:
        raise RuleError(f"{model} {w:g}/{l:g} at {current * 1e9:.4g} nA a finger: {error}") from None


def saturation_voltage(model, process, temp, w, l, current, fraction=0.98, vsb=0.0):
    """The V_DS at which one finger carries the fraction of its saturated current.

    The saturated current at a V_DS is the straight line through the currents at the two
    SATURATED_VDS points, at the gate voltage that gives the current at the first of them.
    Channel-length modulation and DIBL therefore raise the line and not the saturation voltage.
    """
    if not 0 < fraction < 1:
        raise RuleError(f"a saturation fraction of {fraction} must lie between 0 and 1")
    near, far = SATURATED_VDS
    vgs = point_at_current(model, process, temp, w, l, near, current, vsb).vgs
    data = table.load(model, process, temp)

    def carried(vds):
        return data.curve(l, w, vds, vsb).at_vgs(vgs)["id"]

    slope = (carried(far) - current) / (far - near)

    def share(vds):
        return carried(vds) / (current + slope * (vds - near))

    low, high = float(data.axes["vds"][0]), near
    if share(low) >= fraction:
        return low
    low, high = bisect(lambda vds: share(vds) < fraction, low, high, BISECTIONS)
    return (low + high) / 2


def fingers_for(current, per_finger, name):
    """The whole number of fingers closest to a current's share; under one finger is refused."""
    if not (math.isfinite(current) and current > 0 and math.isfinite(per_finger) and per_finger > 0):
        raise RuleError(f"{name}: {current} A over {per_finger} A a finger is not a size")
    count = round(current / per_finger)
    if count < 1:
        raise RuleError(f"{name}: {current * 1e9:.4g} nA at {per_finger * 1e9:.4g} nA a finger rounds to no finger, "
                        f"under the unit's least width")
    return count
