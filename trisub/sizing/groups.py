"""Group sizing rules"""

import math

from trisub.bisection import bisect
from trisub.gmid import table
from trisub.sizing import rules
from trisub.sizing.topology import SizingError

# The replica MSR carries this share of the reference (MB9 against the V_BN diode)
REPLICA_SHARE = 0.5

# A level that asks for fewer fingers than this takes one
LEAST_FINGERS = 0.5

# The NMOS pair's tail ratio is searched inside these bounds
RATIO_RANGE = (0.2, 2.0)
SWITCH_FINGERS_LIMIT = 256

# The drawn tail ratio is taken from the first MSA count, up to this many times the gm/ID count, within this error
RATIO_SEARCH = 3
RATIO_TOLERANCE = 0.01


def clamp(value, low, high):
    return min(max(value, low), high)


def table_bias(group, vds, vsb, corner):
    """V_DS and V_SB inside the axes of the group's table at a corner."""
    axes = table.load(group.model, *corner).axes
    return clamp(abs(vds), float(axes["vds"][0]), float(axes["vds"][-1])), clamp(vsb, float(axes["vsb"][0]), float(axes["vsb"][-1]))


def gm_at(group, fingers, current, vds, vsb, corner):
    """gm of a group's device of some fingers at a total current."""
    vds, vsb = table_bias(group, vds, vsb, corner)
    return rules.point_at_current(group.model, *corner, group.w, group.l, vds, current / fingers, vsb).gm_id * current


def fingers_at_level(group, current, vds, corner, vsb=0.0, name=None, level=None, taken=None, asked=None):
    """Fingers of a group's device at its level, or the level given, noting the gm/ID taken and the unrounded count.

    A level that asks for less than half a finger takes one finger, the unit's least legal size, so
    the device then sits at a lower gm/ID than its level, and the count asked is kept for the report.
    """
    name = name or group.name
    vds, vsb = table_bias(group, vds, vsb, corner)
    gm_id = rules.level_gm_id(group.model, *corner, group.w, group.l, vds, group.level if level is None else level, vsb)
    per_finger = rules.finger_current(group.model, *corner, group.w, group.l, vds, gm_id, vsb)
    if taken is not None:
        taken[name] = gm_id
    if asked is not None:
        asked[name] = current / per_finger
    if math.isfinite(current / per_finger) and 0 < current / per_finger < LEAST_FINGERS:
        return 1
    return rules.fingers_for(current, per_finger, name)


def equal_gm_ratio(targets, mp, mn, bias):
    """MSB/MSA for equal gm on both sides of the hand-over: MN at r I_tail/2 has the gm of MP at I_tail/2."""
    pair_p, pair_n = targets.groups["pair_p"], targets.groups["pair_n"]
    side = targets.amps("tail") / 2
    wanted = gm_at(pair_p, mp, side, bias.vds["MP2"], 0.0, bias.corner)

    def gm_n(ratio):
        return gm_at(pair_n, mn, ratio * side, bias.vds["MN2"], bias.vsb["MN2"], bias.corner)

    low, high = RATIO_RANGE
    if gm_n(low) > wanted or gm_n(high) < wanted:
        raise SizingError(f"no tail ratio from {low:g} to {high:g} gives the NMOS pair the PMOS pair's gm of {wanted * 1e6:.3f} uA/V")
    low, high = bisect(lambda ratio: gm_n(ratio) < wanted, low, high, rules.BISECTIONS)
    return (low + high) / 2


def headroom_margin(targets, switch_fingers, mirrors, bias, corner):
    """V_SD of MTP while MSW carries the whole tail, less MTP's own saturation voltage, at one corner.

    The tail node then sits one V_SG of MSW above V_SW, and V_SW one V_SG of the replica MSR
    under the drop across its triode feed MB8.
    """
    switch = targets.groups["switch"]
    tail = targets.amps("tail")
    replica = mirrors.device("MSR")
    source = mirrors.device("MTP")
    vds, _ = table_bias(switch, bias.vds["MSW"], 0.0, corner)
    replica_vsg = rules.point_at_current(replica.unit.model, *corner, replica.unit.w, replica.unit.l, 0.4,
                                         REPLICA_SHARE * targets.amps("reference") / replica.fingers).vgs
    switch_vsg = rules.point_at_current(switch.model, *corner, switch.w, switch.l, vds, tail / switch_fingers).vgs
    saturation = rules.saturation_voltage(source.unit.model, *corner, source.unit.w, source.unit.l, tail / source.fingers,
                                          targets.limits["saturation_fraction"])
    return bias.replica_drop + replica_vsg - switch_vsg - saturation + bias.headroom_correction.get(corner, 0.0)


def closest_ratio(ratio, least):
    """The finger counts (MSA, MSB) with MSA from least to RATIO_SEARCH times least whose ratio is closest to the target."""
    best = None
    for diode in range(least, RATIO_SEARCH * least + 1):
        copy = max(1, round(ratio * diode))
        error = abs(copy / diode - ratio) / ratio
        if best is None or error < best[0] - 1e-12:
            best = (error, diode, copy)
        if error <= RATIO_TOLERANCE:
            break
    return best[1], best[2]


def size_core(targets, bias, mirrors, table_corners, m10_fingers=None, top_level=None):
    """Finger counts of every core device, and the values of the rules that set them.

    top_level replaces the top mirror's level from the targets, because the sizer lowers it for
    the top cascodes' headroom.
    """
    groups = targets.groups
    corner = bias.corner
    fingers = {}
    taken, asked = {}, {}
    notes = {"gm_id": taken, "asked": asked}

    # Size the input pairs, then find the tail ratio for equal gm
    side = targets.amps("tail") / 2
    fingers["MP1"] = fingers["MP2"] = fingers_at_level(groups["pair_p"], side, bias.vds["MP2"], corner, name="MP1", taken=taken, asked=asked)
    ratio = 0.75
    for _ in range(8):
        mn = fingers_at_level(groups["pair_n"], ratio * side, bias.vds["MN2"], corner, bias.vsb["MN2"], "MN1", taken=taken, asked=asked)
        ratio = equal_gm_ratio(targets, fingers["MP2"], mn, bias)
    fingers["MN1"] = fingers["MN2"] = mn
    least = fingers_at_level(groups["tail_n"], targets.amps("tail"), bias.vds["MSA"], corner, name="MSA", taken=taken, asked=asked)
    fingers["MSA"], fingers["MSB"] = closest_ratio(ratio, least)
    notes["tail_ratio"] = ratio

    # Widen the switch until MTP keeps its saturation voltage at every corner
    for count in range(1, SWITCH_FINGERS_LIMIT + 1):
        margins = {f"{process}{temp:g}": headroom_margin(targets, count, mirrors, bias, (process, temp))
                   for process, temp in table_corners}
        if min(margins.values()) >= 0:
            break
    else:
        raise SizingError(f"MSW cannot keep MTP saturated with {SWITCH_FINGERS_LIMIT} fingers (margins in V: {margins})")
    fingers["MSW"] = count
    notes["switch_margins"] = margins

    # Size the cascodes and the top mirror at their middle hand-over currents
    least = fingers_at_level(groups["casc_n"], targets.amps("sink"), bias.vds["M6"], corner, bias.vsb["M6"], "M5", taken=taken, asked=asked)
    fingers["M5"] = fingers["M6"] = max(least, round(least * bias.cascode_widening))
    fingers["M7"] = fingers["M8"] = fingers_at_level(groups["top"], bias.top_current, bias.vds["M7"], corner, name="M7",
                                                     level=top_level, taken=taken, asked=asked)
    fingers["M7C"] = fingers["M8C"] = fingers_at_level(groups["casc_p"], bias.cascode_current, bias.vds["M8C"], corner,
                                                       name="M7C", taken=taken, asked=asked)

    # Give M9 the top mirror's density, so that V_SG9 equals V_SG7
    fingers["M9"] = rules.fingers_for(targets.amps("output"), bias.top_current / fingers["M7"], "M9")

    # Size M10 on its own operating-point current once there is one, else as a copy of the V_BN diode
    if m10_fingers and bias.output_current:
        fingers["M10"] = rules.fingers_for(targets.amps("output"), bias.output_current / m10_fingers, "M10")
    else:
        diode = mirrors.device("MB3")
        fingers["M10"] = rules.fingers_for(targets.amps("output"), targets.amps("reference") / diode.fingers, "M10")
    fingers["MQ1"] = fingers["MQ2"] = 1
    return fingers, notes
