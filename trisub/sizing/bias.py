"""Bias of the sizing rules"""

import dataclasses
import math

import numpy

from trisub import spice
from trisub.sizing import groups
from trisub.sizing.corner_checks import saturation_of
from trisub.sizing.topology import BODY_BIASED, CORE, START_BIAS, START_REPLICA_DROP

# Slope factor that turns a V_GS step into a width ratio in weak inversion
SLOPE_FACTOR = 1.3


@dataclasses.dataclass(frozen=True)
class Bias:
    """What the rules take from the last operating point at the nominal corner, or the starting values before one exists.

    corner is the process and temperature whose tables the rules read.
    """
    corner: tuple
    vds: dict
    vsb: dict
    top_current: float
    cascode_current: float
    output_current: float | None
    replica_drop: float
    measured: bool = False
    headroom_correction: dict = dataclasses.field(default_factory=dict)
    cascode_widening: float = 1.0


def start_bias(targets, corner):
    """The starting bias, with the top mirror at the middle of the hand-over."""
    sink, tail = targets.amps("sink"), targets.amps("tail")
    return Bias(corner=(corner.process, corner.temp), vds={name: vds for name, (vds, _) in START_BIAS.items()},
                vsb={name: vsb for name, (_, vsb) in START_BIAS.items()}, top_current=sink - tail / 4 + 0.75 * tail / 4,
                cascode_current=sink - tail / 4, output_current=None, replica_drop=START_REPLICA_DROP)


def measured_bias(op, corner, headroom_correction, cascode_widening):
    """The rules' bias from the operating point at the nominal corner."""
    d = op.devices
    vds = {name: abs(d[name]["vds"]) for name in CORE}
    vsb = {name: max(0.0, -d[name]["vbs"]) if CORE[name][0] in BODY_BIASED else 0.0 for name in CORE}
    return Bias(corner=(corner.process, corner.temp), vds=vds, vsb=vsb, top_current=abs(d["M7"]["id"]),
                cascode_current=abs(d["M8C"]["id"]), output_current=abs(d["M10"]["id"]), replica_drop=corner.vdd - op.nodes["swt"],
                measured=True, headroom_correction=headroom_correction, cascode_widening=cascode_widening)


def measured_headroom(targets, op, corner, mirrors):
    """V_SD of MTP at the top of the sweep, where the switch carries the most of the tail, less its saturation voltage."""
    source = mirrors.device("MTP")
    sweep = op.sweep
    top = int(numpy.argmax(sweep.input))
    saturation = saturation_of("MTP", source.unit, corner, sweep.currents["MTP"][top], source.fingers,
                               targets.limits["saturation_fraction"])
    return corner.vdd - sweep.nodes["itail"][top] - saturation


def sink_shortfall(targets, op, corner, mirrors):
    """How far the lower sink node falls under the sink's own saturation voltage over the sweep, in V."""
    sink = mirrors.device("M4")
    saturation = saturation_of("M4", sink.unit, corner, targets.amps("sink"), sink.fingers, targets.limits["saturation_fraction"])
    return saturation - min(op.sweep.nodes["isink1"].min(), op.sweep.nodes["isink2"].min())


def cascode_widening(targets, ops, corners, mirrors, widening):
    """The factor on the NMOS cascodes' gm/ID fingers that lifts the sinks to their saturation voltage at every corner.

    A wider M5 and M6 take less V_GS from V_CN, n U_T ln(k) for k times the width in weak
    inversion, and leave it to the sinks. The factor only grows, so that the loop settles.
    """
    wanted = widening
    for corner in corners:
        shortfall = sink_shortfall(targets, ops[corner.name], corner, mirrors)
        if shortfall > 0:
            wanted = max(wanted, widening * math.exp(shortfall / (SLOPE_FACTOR * spice.thermal_voltage(corner.temp))))
    return wanted


def headroom_correction(targets, ops, corners, mirrors, switch_fingers, bias, table_corners):
    """What the operating point adds to the table rule's MTP margin, the worst supply of each process and temperature.

    The rule misses the replica's body effect and its feed's drop away from tt, so the switch is
    widened on the measured margin in the next pass.
    """
    correction = {}
    plain = dataclasses.replace(bias, headroom_correction={})
    for table_corner in table_corners:
        measured = [measured_headroom(targets, ops[corner.name], corner, mirrors) for corner in corners
                    if (corner.process, corner.temp) == table_corner and corner.name in ops]
        if measured:
            correction[table_corner] = min(measured) - groups.headroom_margin(targets, switch_fingers, mirrors, plain, table_corner)
    return correction
