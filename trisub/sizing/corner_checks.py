"""Corner checks of the sized core"""

import dataclasses
import math

import numpy

from trisub.sizing import checks, rules
from trisub.sizing.compensation import passive_scales
from trisub.sizing.topology import SizingError

# Pelgrom coefficients of V_T mismatch, in V um
A_VT = {"nfet_01v8_lvt": 5.46e-3, "pfet_01v8_lvt": 10.9e-3}

# The corner at which the V_SD floors of the top mirror and its cascodes carry the mismatch margin
MISMATCH_CORNER = "ss85_1v08"
TOP = ("M7", "M7C", "M8", "M8C")


def device_area(cell_device):
    return cell_device.unit.w * cell_device.unit.l * cell_device.fingers


@dataclasses.dataclass(frozen=True)
class CornerReport:
    corner: object
    checks: list
    ranges: dict
    values: dict


def source_drain(sweep, vdd):
    """V_SD (V_DS for M5 and M6) over the sweep and the drain current of the top mirror, its cascodes, M5 and M6.

    M6 carries M8C's current, because node A feeds only M9's gate beside them, and M5 carries
    M7's, which is M7C's, because node b feeds only the top mirror's gates.
    """
    return {
        "M7": (vdd - sweep.nodes["p1"], sweep.currents["M7"]),
        "M7C": (sweep.nodes["p1"] - sweep.nodes["b"], sweep.currents["M8C"]),
        "M8": (vdd - sweep.nodes["p2"], sweep.currents["M8"]),
        "M8C": (sweep.nodes["p2"] - sweep.nodes["a"], sweep.currents["M8C"]),
        "M5": (sweep.nodes["b"] - sweep.nodes["isink1"], sweep.currents["M7"]),
        "M6": (sweep.nodes["a"] - sweep.nodes["isink2"], sweep.currents["M8C"]),
    }


def headroom_margins(op, corner, device, fraction):
    """The least V_SD over the sweep less the device's own saturation voltage, for M7C, M8C, M5 and M6 at one corner, in V."""
    found = {}
    for name, (vsd, current) in source_drain(op.sweep, corner.vdd).items():
        if name in ("M7C", "M8C", "M5", "M6"):
            saturation = saturation_of(name, device[name].unit, corner, numpy.abs(current).max(), device[name].fingers, fraction)
            found[name] = float(checks.finite(vsd, f"{corner.name} V_SD of {name}").min()) - saturation
    return found


def saturation_of(name, unit, corner, current, fingers, fraction):
    """A device's own saturation voltage at a current, from the tables of its corner."""
    try:
        return rules.saturation_voltage(unit.model, corner.process, corner.temp, unit.w, unit.l, abs(current) / fingers, fraction)
    except rules.RuleError as error:
        raise SizingError(f"{corner.name}: the saturation voltage of {name} at {abs(current) * 1e9:.4g} nA: {error}") from None


def corner_report(targets, result, corner, core, mirrors):
    """Every check of the operating point at one corner, the ranges of the mirror outputs, and the reported values."""
    op = result.ops[corner.name]
    sweep = op.sweep
    limits = targets.limits
    fraction = limits["saturation_fraction"]
    device = {entry.name: entry for entry in core.devices + mirrors.devices}
    vdd = corner.vdd
    found = []

    # Supply current at the worst common mode
    supply, worst_input = checks.supply_current(corner.name, sweep.idd, sweep.input, limits["supply_current_na"])
    found.append(supply)

    # V_SD of the top mirror and its cascodes against each device's own saturation voltage at its largest current
    sigma = A_VT[device["M8C"].unit.model] * math.sqrt(1 / device_area(device["M8C"]) + 1 / device_area(device["MB7"]))
    margin = limits["mismatch_sigmas"] * sigma if corner.name == MISMATCH_CORNER else 0.0
    saturations = {}
    for name, (vsd, current) in source_drain(sweep, vdd).items():
        saturations[name] = saturation_of(name, device[name].unit, corner, numpy.abs(current).max(), device[name].fingers, fraction)
        found.append(checks.saturation(corner.name, name, vsd, saturations[name], margin if name in TOP else 0.0))

    # MTP when the switch carries the most of the tail
    top = int(numpy.argmax(sweep.input))
    mtp_saturation = saturation_of("MTP", device["MTP"].unit, corner, sweep.currents["MTP"][top], device["MTP"].fingers, fraction)
    found.append(checks.saturation(corner.name, "MTP", [vdd - sweep.nodes["itail"][top]], mtp_saturation))

    # PMOS pair at the lowest common mode, which it carries alone
    low = int(numpy.argmin(sweep.input))
    pair_saturation = saturation_of("MP2", device["MP2"].unit, corner, targets.amps("tail") / 2, device["MP2"].fingers, fraction)
    found.append(checks.saturation(corner.name, "MP2", [sweep.nodes["itail"][low] - sweep.nodes["isink2"][low]], pair_saturation))

    # Sinks over the sweep, against their own saturation voltage
    sink = device["M4"]
    sink_saturation = saturation_of("M4", sink.unit, corner, targets.amps("sink"), sink.fingers, fraction)
    lowest = numpy.minimum(sweep.nodes["isink1"], sweep.nodes["isink2"])
    found.append(checks.saturation(corner.name, "sinks", lowest, sink_saturation))

    # Top cascode headroom and the QFG offset
    found.append(checks.headroom(corner.name, vdd - op.nodes["a"], saturations["M8"], saturations["M8C"], limits["headroom_margin_v"]))
    found.append(checks.qfg_offset(corner.name, op.qfg_offset, limits["qfg_offset_mv"] * 1e-3))
    found.append(checks.qfg_offset(corner.name, op.qfg_offset_low_gmin, limits["qfg_offset_mv"] * 1e-3, "qfg_offset_low_gmin"))

    # Rising slew with the tail node's own capacitance
    small = result.smalls[corner.name]
    cc_scale, _ = passive_scales(corner, result.passive_table, result.passives)
    tail_current = abs(op.devices["MTP"]["id"])
    found.append(checks.rising_slew(corner.name, tail_current, result.cc * cc_scale, small.c_tail, limits["slew_v_per_us"] * 1e6))

    # Hand-over midpoint and the offset step that THD allows there
    midpoint = checks.handover(sweep.input, numpy.abs(sweep.currents["MSW"]), targets.amps("tail"))
    bound = checks.offset_step_bound(midpoint, vdd / 2, limits["swing_v"])
    step_sigma = offset_step_sigma(op, device, targets)
    found.append(checks.at_most(corner.name, "offset_step_3sigma", limits["mismatch_sigmas"] * step_sigma, bound, "V"))

    ranges = {
        "itail": (float(sweep.nodes["itail"].min()), float(sweep.nodes["itail"].max())),
        "isink1": (float(sweep.nodes["isink1"].min()), float(sweep.nodes["isink1"].max())),
        "isink2": (float(sweep.nodes["isink2"].min()), float(sweep.nodes["isink2"].max())),
    }
    resistance = 1 / abs(op.devices["MQ1"]["gds"]) + 1 / abs(op.devices["MQ2"]["gds"])
    values = {
        "idd_vdd2_na": op.idd * 1e9, "worst_input_v": worst_input, "output_na": abs(op.devices["M10"]["id"]) * 1e9,
        "ibias_v": op.nodes["ibias"], "va_v": op.nodes["a"], "c_tail_pf": small.c_tail * 1e12,
        "handover_v": math.nan if midpoint is None else midpoint, "offset_bound_mv": bound * 1e3,
        "qfg_tau_ms": resistance * (small.cq + small.qfg_node) * 1e3, "k": small.k, "mismatch_margin_mv": margin * 1e3,
    }
    return CornerReport(corner, found, ranges, values)


def offset_step_sigma(op, device, targets):
    """Sigma of the change of input offset across the hand-over, by Pelgrom, from each pair with its loads.

    Below the hand-over the PMOS pair and the sinks set the offset, above it the NMOS pair and the
    top mirror, so the change is the difference of two independent offsets. A load's share is its
    gm over the pair's, each gm taken as its gm/ID at VDD/2 times its current on that side.
    """
    tail, sink = targets.amps("tail"), targets.amps("sink")
    ratio = device["MSB"].fingers / device["MSA"].fingers

    def gm(name, current):
        values = op.devices[name]
        return values["gm"] / abs(values["id"]) * current

    def share(pair, pair_current, load, load_current):
        pair_term = A_VT[device[pair].unit.model] / math.sqrt(device_area(device[pair]))
        load_term = gm(load, load_current) / gm(pair, pair_current) * A_VT[device[load].unit.model] / math.sqrt(device_area(device[load]))
        return pair_term ** 2 + load_term ** 2

    below = share("MP2", tail / 2, "M4", sink)
    above = share("MN2", ratio * tail / 2, "M8", sink + ratio * tail / 2)
    return math.sqrt(below + above)
