"""OTA sizer"""

import dataclasses
import math
import re
from pathlib import Path

import numpy

from trisub import spice
from trisub.design import ROOT
from trisub.sizing import checks, equations, operating, prediction, rules

TT = ("tt", 27)

# Process and temperature of the lock's corners, whose tables the rules read
TABLE_CORNERS = (("tt", 27), ("ss", 85), ("ff", -40), ("sf", 27), ("fs", 27))

# Core devices: group, drain, gate, source and bulk
CORE = {
    "MP1": ("pair_p", "isink1", "inn", "itail", "itail"),
    "MP2": ("pair_p", "isink2", "inp", "itail", "itail"),
    "MN1": ("pair_n", "p1", "inn", "ntail", "vss"),
    "MN2": ("pair_n", "p2", "inp", "ntail", "vss"),
    "MSW": ("switch", "nsw", "vsw", "itail", "vdd"),
    "MSA": ("tail_n", "nsw", "nsw", "vss", "vss"),
    "MSB": ("tail_n", "ntail", "nsw", "vss", "vss"),
    "M5": ("casc_n", "b", "vcn", "isink1", "vss"),
    "M6": ("casc_n", "a", "vcn", "isink2", "vss"),
    "M7": ("top", "p1", "b", "vdd", "vdd"),
    "M8": ("top", "p2", "b", "vdd", "vdd"),
    "M7C": ("casc_p", "b", "vcp", "p1", "vdd"),
    "M8C": ("casc_p", "a", "vcp", "p2", "vdd"),
    "M9": ("out_p", "out", "a", "vdd", "vdd"),
    "M10": ("out_n", "out", "qfg", "vss", "vss"),
    "MQ1": ("qfg", "qfg", "vss", "nq", "vbn"),
    "MQ2": ("qfg", "nq", "vss", "vbn", "vbn"),
}
CORE_PORTS = ("vdd", "vss", "inp", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw")

# V_DS (V_SD for the PMOS) and V_SB of the plan at tt, 1.2 V and VDD/2, used before any operating point exists
PLAN_BIAS = {
    "MP1": (0.8, 0.0), "MP2": (0.8, 0.0), "MN1": (0.7, 0.25), "MN2": (0.7, 0.25),
    "MSW": (0.6, 0.0), "MSA": (0.4, 0.0), "MSB": (0.25, 0.0), "M5": (0.45, 0.13), "M6": (0.45, 0.13),
    "M7": (0.25, 0.0), "M8": (0.25, 0.0), "M7C": (0.3, 0.0), "M8C": (0.3, 0.0), "M9": (0.6, 0.0), "M10": (0.6, 0.0),
    "MQ1": (0.01, 0.0), "MQ2": (0.01, 0.0),
}

# Drop across MB8, the triode copy that feeds the V_SW replica, before any operating point exists
PLAN_REPLICA_DROP = 0.035

# The replica MSR carries this share of the reference (MB9 against the V_BN diode)
REPLICA_SHARE = 0.5

# Slope factor that turns a V_GS step into a width ratio in weak inversion
SLOPE_FACTOR = 1.3

# The NMOS pair's tail ratio is searched inside these bounds
RATIO_RANGE = (0.2, 2.0)
SWITCH_FINGERS_LIMIT = 256

# The drawn tail ratio is taken from the first MSA count, up to this many times the gm/ID count, within this error
RATIO_SEARCH = 3
RATIO_TOLERANCE = 0.01


class SizingError(ValueError):
    pass


@dataclasses.dataclass
class Bias:
    """What the rules take from the last operating point at tt, or the plan's values before one exists."""
    vds: dict
    vsb: dict
    top_current: float
    cascode_current: float
    output_current: float | None
    replica_drop: float
    measured: bool = False
    headroom_correction: dict = dataclasses.field(default_factory=dict)
    cascode_widening: float = 1.0


def plan_bias(targets):
    """The plan's bias, with the top mirror at the middle of the hand-over."""
    sink, tail = targets.amps("sink"), targets.amps("tail")
    return Bias({name: vds for name, (vds, _) in PLAN_BIAS.items()}, {name: vsb for name, (_, vsb) in PLAN_BIAS.items()},
                top_current=sink - tail / 4 + 0.75 * tail / 4, cascode_current=sink - tail / 4, output_current=None,
                replica_drop=PLAN_REPLICA_DROP)


def clamp(value, low, high):
    return min(max(value, low), high)


def table_bias(group, vds, vsb):
    """V_DS and V_SB inside the tables' axes; the PMOS tables hold no V_SB."""
    return clamp(abs(vds), 0.01, 1.4), clamp(vsb, 0.0, 0.6) if group.model.startswith("n") else 0.0


def gm_at(group, fingers, current, vds, vsb, corner=TT):
    """gm of a group's device of some fingers at a total current."""
    vds, vsb = table_bias(group, vds, vsb)
    return rules.point_at_current(group.model, *corner, group.w, group.l, vds, current / fingers, vsb).gm_id * current


def fingers_at_gm_id(group, current, vds, vsb=0.0, name=None):
    vds, vsb = table_bias(group, vds, vsb)
    per_finger = rules.finger_current(group.model, *TT, group.w, group.l, vds, group.gm_id, vsb)
    return rules.fingers_for(current, per_finger, name or group.name)


def equal_gm_ratio(targets, mp, mn, bias):
    """MSB/MSA for equal gm on both sides of the hand-over: MN at r I_tail/2 has the gm of MP at I_tail/2."""
    pair_p, pair_n = targets.groups["pair_p"], targets.groups["pair_n"]
    side = targets.amps("tail") / 2
    wanted = gm_at(pair_p, mp, side, bias.vds["MP2"], 0.0)

    def gm_n(ratio):
        return gm_at(pair_n, mn, ratio * side, bias.vds["MN2"], bias.vsb["MN2"])

    low, high = RATIO_RANGE
    if gm_n(low) > wanted or gm_n(high) < wanted:
        raise SizingError(f"no tail ratio from {low:g} to {high:g} gives the NMOS pair the PMOS pair's gm of {wanted * 1e6:.3f} uA/V")
    for _ in range(rules.BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if gm_n(middle) < wanted else (low, middle)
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
    vds, _ = table_bias(switch, bias.vds["MSW"], 0.0)
    replica_vsg = rules.point_at_current(replica.unit.model, *corner, replica.unit.w, replica.unit.l, 0.4,
                                         REPLICA_SHARE * targets.amps("reference") / replica.fingers).vgs
    switch_vsg = rules.point_at_current(switch.model, *corner, switch.w, switch.l, vds, tail / switch_fingers).vgs
    saturation = rules.saturation_voltage(source.unit.model, *corner, source.unit.w, source.unit.l, tail / source.fingers,
                                          targets.limits["saturation_fraction"])
    return bias.replica_drop + replica_vsg - switch_vsg - saturation + bias.headroom_correction.get(corner, 0.0)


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


def headroom_correction(targets, ops, corners, mirrors, switch_fingers, bias):
    """What the operating point adds to the table rule's MTP margin, the worst supply of each process and temperature.

    The rule misses the replica's body effect and its feed's drop away from tt, so the switch is
    widened on the measured margin in the next pass.
    """
    correction = {}
    for table_corner in TABLE_CORNERS:
        measured = [measured_headroom(targets, ops[corner.name], corner, mirrors) for corner in corners
                    if (corner.process, corner.temp) == table_corner and corner.name in ops]
        if measured:
            plain = dataclasses.replace(bias, headroom_correction={})
            correction[table_corner] = min(measured) - headroom_margin(targets, switch_fingers, mirrors, plain, table_corner)
    return correction


def size_core(targets, bias, mirrors, m10_fingers=None):
    """Finger counts of every core device, and the values of the rules that set them."""
    groups = targets.groups
    fingers = {}
    notes = {}

    # Size the input pairs, then find the tail ratio for equal gm
    side = targets.amps("tail") / 2
    fingers["MP1"] = fingers["MP2"] = fingers_at_gm_id(groups["pair_p"], side, bias.vds["MP2"], name="MP1")
    ratio = 0.75
    for _ in range(8):
        mn = fingers_at_gm_id(groups["pair_n"], ratio * side, bias.vds["MN2"], bias.vsb["MN2"], "MN1")
        ratio = equal_gm_ratio(targets, fingers["MP2"], mn, bias)
    fingers["MN1"] = fingers["MN2"] = mn
    least = fingers_at_gm_id(groups["tail_n"], targets.amps("tail"), bias.vds["MSA"], name="MSA")
    fingers["MSA"], fingers["MSB"] = closest_ratio(ratio, least)
    notes["tail_ratio"] = ratio

    # Widen the switch until MTP keeps its saturation voltage at every corner
    for count in range(1, SWITCH_FINGERS_LIMIT + 1):
        margins = {f"{process}{temp:g}": headroom_margin(targets, count, mirrors, bias, (process, temp))
                   for process, temp in TABLE_CORNERS}
        if min(margins.values()) >= 0:
            break
    else:
        raise SizingError(f"MSW cannot keep MTP saturated with {SWITCH_FINGERS_LIMIT} fingers (margins in V: {margins})")
    fingers["MSW"] = count
    notes["switch_margins"] = margins

    # Size the cascodes and the top mirror at their middle hand-over currents
    least = fingers_at_gm_id(groups["casc_n"], targets.amps("sink"), bias.vds["M6"], bias.vsb["M6"], "M5")
    fingers["M5"] = fingers["M6"] = max(least, round(least * bias.cascode_widening))
    fingers["M7"] = fingers["M8"] = fingers_at_gm_id(groups["top"], bias.top_current, bias.vds["M7"], name="M7")
    fingers["M7C"] = fingers["M8C"] = fingers_at_gm_id(groups["casc_p"], bias.cascode_current, bias.vds["M8C"], name="M7C")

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


def changed(old, new):
    """The largest relative change between two values or two dicts of values."""
    if isinstance(new, dict):
        if old is not None and set(old) - set(new):
            return math.inf
        return max((changed((old or {}).get(key), value) for key, value in new.items()), default=0.0)
    if old is None:
        return math.inf
    if old == new:
        return 0.0
    return abs(new - old) / max(abs(old), abs(new))


def parallel(*values):
    return 1 / sum(1 / value for value in values)



@dataclasses.dataclass
class Passives:
    """Drawn passives: the QFG and compensation capacitors' square plates and the poly resistor's length, in um."""
    cq_side: float
    cc_side: float
    rc_length: float


# Hand values of the plan's stand-in, the loop's start
START_PASSIVES = Passives(cq_side=46.0, cc_side=40.0, rc_length=70.0)


def number(value):
    return f"{value:g}"


def core_text(targets, fingers, passives, source="design/ota.toml"):
    """The core's design table in the format that the schematic writer reads."""
    lines = [
        "# Core sizes",
        f"# Written by trisub size from {source}. Change the targets there and run make size again.",
        "# Widths and lengths in um, capacitor plates in um, resistor length in um.",
        "",
        'cell = "ota_core"',
        "ports = [" + ", ".join(f'"{port}"' for port in CORE_PORTS) + "]",
    ]
    for name, group in targets.groups.items():
        lines += ["", f"[unit.{name}]", f'model = "{group.model}"', f"w = {number(group.w)}", f"l = {number(group.l)}"]
    lines += ["", "# Devices: unit, finger count, and drain gate source bulk"]
    for name, (group, *nets) in CORE.items():
        lines += ["[[device]]", f'name = "{name}"', f'unit = "{group}"', f"fingers = {fingers[name]}",
                  "nets = [" + ", ".join(f'"{net}"' for net in nets) + "]", ""]
    lines += ["# Passives: the MIM top plate is the first net, the resistor's third net its body"]
    for name, side, nets in (("CQ", passives.cq_side, ("a", "qfg")), ("CC", passives.cc_side, ("nc", "out"))):
        lines += ["[[capacitor]]", f'name = "{name}"', 'model = "cap_mim_m3_1"', f"w = {number(side)}", f"l = {number(side)}",
                  "nets = [" + ", ".join(f'"{net}"' for net in nets) + "]", ""]
    lines += ["[[resistor]]", 'name = "RC"', 'model = "res_xhigh_po_0p35"', f"l = {number(passives.rc_length)}",
              'nets = ["a", "nc", "vss"]']
    return "\n".join(lines) + "\n"


def passive_scales(corner, passive_table, passives):
    """This corner's C_c and R_c over their values at typical passives and 27 C, for the drawn sizes."""
    nominal = passive_table["typ", 27]
    own = passive_table[corner.passives, round(corner.temp)]
    cc_scale = own.capacitance(passives.cc_side, passives.cc_side) / nominal.capacitance(passives.cc_side, passives.cc_side)
    rc_scale = own.resistance(passives.rc_length) / nominal.resistance(passives.rc_length)
    return cc_scale, rc_scale


@dataclasses.dataclass(frozen=True)
class Small:
    """The small-signal values of one corner's operating point."""
    corner: object
    gm1: float
    gm_p: float
    gm_n: float
    ro1: float
    ca_raw: float
    qfg_node: float
    cq: float
    k: float
    gm9: float
    gm10: float
    gm2: float
    ro2: float
    mirror_pole: float
    c_tail: float

    def stage(self, targets, cc_scale, rc_scale):
        ca = self.ca_raw * (1 + targets.compensation["extraction_share"])
        return prediction.Stage(self.gm1, self.ro1, ca, self.gm2, self.ro2, targets.c_load, self.mirror_pole,
                                cc_scale, rc_scale, self.corner.name)


def drain_capacitance(op, name):
    return operating.node_capacitance(op, drains=(name,))


def gate_capacitance(op, name):
    return operating.node_capacitance(op, gates=(name,))


def qfg_node_capacitance(op):
    return operating.node_capacitance(op, **operating.QFG_NODE)


def source_capacitance(op, name):
    """A source's coupling to its gate, gate overlap and junction."""
    values = op.devices[name]
    return abs(values["cgs"]) + values["cgso"] + values["capbs"]


def cascoded(gds_cascode, gm_cascode, below):
    """The resistance looking into a cascode's drain over a source resistance."""
    return below + (1 + gm_cascode * below) / gds_cascode


def small_signal(op, corner, cq):
    """gm1, r_o1, C_A, the QFG divider, gm2 and the mirror pole from one operating point; cq is this corner's C_QFG."""
    d = op.devices
    sink = 1 / (d["M4"]["gds"] + d["MP2"]["gds"])
    down = cascoded(d["M6"]["gds"], d["M6"]["gm"] + d["M6"]["gmbs"], sink)
    top = 1 / (d["M8"]["gds"] + d["MN2"]["gds"])
    up = cascoded(d["M8C"]["gds"], d["M8C"]["gm"] + d["M8C"]["gmbs"], top)

    # Add C_QFG in series with the QFG node to equation (47)
    qfg_node = qfg_node_capacitance(op)
    k = equations.qfg_divider(cq, qfg_node)
    ca_raw = equations.first_stage_capacitance(drain_capacitance(op, "M6"), drain_capacitance(op, "M8C"),
                                               gate_capacitance(op, "M9"), cq, qfg_node)

    # Place the mirror pole at the top mirror's gate, whose conductance is gm7 through its cascode
    gate_node = gate_capacitance(op, "M7") + gate_capacitance(op, "M8") + drain_capacitance(op, "M7C") + drain_capacitance(op, "M5")
    c_tail = (source_capacitance(op, "MP1") + source_capacitance(op, "MP2") + source_capacitance(op, "MSW")
              + drain_capacitance(op, "MTP"))
    return Small(corner, d["MP2"]["gm"] + d["MN2"]["gm"], d["MP2"]["gm"], d["MN2"]["gm"], parallel(up, down), ca_raw,
                 qfg_node, cq, k, d["M9"]["gm"], d["M10"]["gm"], equations.second_stage_gm(d["M9"]["gm"], d["M10"]["gm"], k),
                 1 / (d["M9"]["gds"] + d["M10"]["gds"]), d["M7"]["gm"] / (2 * math.pi * gate_node), c_tail)


def qfg_capacitance(targets, ops, corners, passive_table):
    """The least drawn C_QFG, as a typical 27 C value, that holds the QFG divider at every corner."""
    least = targets.compensation["qfg_divider"]
    nominal = passive_table["typ", 27]
    wanted = 0.0
    for corner in corners:
        op = ops[corner.name]
        node = qfg_node_capacitance(op)
        own = passive_table[corner.passives, round(corner.temp)]
        wanted = max(wanted, least / (1 - least) * node * nominal.area / own.area)
    return wanted


def relative_bias(op, vdd):
    """The rules' bias from the operating point at tt."""
    d = op.devices
    vds = {name: abs(d[name]["vds"]) for name in CORE}
    vsb = {name: max(0.0, -d[name]["vbs"]) if CORE[name][0] in ("pair_n", "tail_n", "casc_n", "out_n") else 0.0 for name in CORE}
    return Bias(vds, vsb, top_current=abs(d["M7"]["id"]), cascode_current=abs(d["M8C"]["id"]), output_current=abs(d["M10"]["id"]),
                replica_drop=vdd - op.nodes["swt"], measured=True)


def iterate(step, start, max_passes=10, tolerance=0.01):
    """Run step(state) until the fingers are unchanged and C_A and C_c move by less than the tolerance.

    step returns the next state, a dict with fingers, ca and cc among its keys. A loop that has
    not converged after max_passes is an error that prints its history.
    """
    history = []
    state = start
    for number in range(1, max_passes + 1):
        following = step(state)
        history.append(following)
        if state is not start and following["fingers"] == state["fingers"] \
                and changed(state["ca"], following["ca"]) < tolerance and changed(state["cc"], following["cc"]) < tolerance:
            return following, history
        state = following
    lines = [f"pass {index}: C_A {entry['ca'] * 1e12:.4f} pF, C_c {entry['cc'] * 1e12:.4f} pF, fingers "
             + " ".join(f"{name} {count}" for name, count in entry["fingers"].items())
             for index, entry in enumerate(history, 1)]
    raise SizingError(f"the sizes did not converge in {max_passes} passes:\n" + "\n".join(lines))


# Mirror units that follow a core group: the V_CP diode and stack take the PMOS cascodes' and the top
# mirror's model and width at their own lengths, the V_SW replica is a finger of the PMOS pair, and the
# tail and feed copies keep the top mirror's unit. The stack's unit follows the last unit block.
MIRROR_UNITS = {"pc": ("casc_p", "vcp_diode_l"), "pr": ("pair_p", None), "pu": ("top", None), "ps": ("top", "vcp_stack_l")}
STACK = ("MB7T1", "MB7T2")


def mirrors_text(targets, text, source="design/ota.toml"):
    """The mirror network's design table with the units that follow the core, and the sizer's header."""
    for unit, (group_name, length) in MIRROR_UNITS.items():
        group = targets.groups[group_name]
        if length:
            group = dataclasses.replace(group, l=targets.mirror[length])
        written = f'[unit.{unit}]\nmodel = "{group.model}"\nw = {number(group.w)}\nl = {number(group.l)}\n'
        block = re.compile(rf"(?ms)^\[unit\.{unit}\]\s*\nmodel = \"[^\"]*\"\s*\nw = [^\n]*\nl = [^\n]*\n")
        found = len(block.findall(text))
        if found == 0 and unit == "ps":
            last = list(re.finditer(r"(?ms)^\[unit\.\w+\]\s*\nmodel = \"[^\"]*\"\s*\nw = [^\n]*\nl = [^\n]*\n", text))[-1]
            text = text[:last.end()] + "\n" + written + text[last.end():]
        elif found == 1:
            text = block.sub(written, text)
        else:
            raise SizingError(f"the mirror network's table has no single [unit.{unit}] block of model, w and l")

    # Put the V_CP stack on its own unit
    for name in STACK:
        entry = re.compile(rf'(name = "{name}"\nunit = )"\w+"')
        if len(entry.findall(text)) != 1:
            raise SizingError(f"the mirror network's table has no single device {name}")
        text = entry.sub(r'\g<1>"ps"', text)
    lines = text.splitlines()
    body = lines[next(index for index, line in enumerate(lines) if not line.startswith("#")):]
    header = ["# Mirror network sizes",
              f"# Written by trisub size from {source} and the copy ratios and rows below. Change them there or here and run make size again.",
              "# Read by the schematic writer and the layout generator. Widths and lengths in um."]
    return "\n".join(header + body) + "\n"


def solve_compensation(targets, smalls, corners, passive_table, passives):
    """C_c and R_c from the full-model solve at every corner and crossing, with the tt stage as nominal."""
    stages = []
    for corner in corners:
        cc_scale, rc_scale = passive_scales(corner, passive_table, passives)
        stages.append(smalls[corner.name].stage(targets, cc_scale, rc_scale))
    nominal = next(stage for stage in stages if stage.name == NOMINAL)
    cc, rc, predictions = prediction.solve(stages, targets.compensation["phase_margin_deg"], nominal)
    return cc, rc, {found.name: found for found in predictions}


NOMINAL = "tt27_1v20"


@dataclasses.dataclass
class Result:
    """The converged sizes with what the last pass read and predicted."""
    fingers: dict
    notes: dict
    passives: Passives
    cq: float
    cc: float
    rc: float
    ops: dict
    smalls: dict
    predictions: dict
    history: list
    corners: list
    passive_table: dict


ITERATION = ROOT / "build" / "sizing"


def write_design(targets, fingers, passives, final=False):
    """Write both design tables, the schematics and their netlists, and return the netlist folder.

    While the loop runs everything goes under build/sizing, so that the committed files change
    only once the sizes have converged.
    """
    from trisub import design, netlist, schematic

    mirrors = mirrors_text(targets, design.MIRRORS.read_text())
    core = core_text(targets, fingers, passives)
    if final:
        tables, schematics, netlists = design.ROOT / "design", schematic.XSCHEM, netlist.CELLS
    else:
        tables, schematics, netlists = ITERATION / "design", ITERATION / "xschem", ITERATION / "netlist"
    tables.mkdir(parents=True, exist_ok=True)
    (tables / design.MIRRORS.name).write_text(mirrors)
    (tables / design.CORE.name).write_text(core)
    schematic.write_all(tables / design.MIRRORS.name, tables / design.CORE.name, schematics)
    netlist.write_cells(netlists, schematics, tables / design.MIRRORS.name, tables / design.CORE.name)
    return tables, netlists


def size(targets, max_passes=10, log=print):
    """Size the core from the tables and the operating point at every corner until the sizes converge."""
    from trisub import design
    from trisub.sizing import corners as corner_list, operating, passives as passive_values

    check_targets(targets)
    corners = corner_list.every()
    lock = [corner for corner in corners if corner.name in {found.name for found in corner_list.specification()}]
    if NOMINAL not in [corner.name for corner in corners]:
        raise SizingError(f"the corner list has no {NOMINAL}")
    log("characterising the MIM capacitor and the poly resistor")
    passive_table = passive_values.characterise()
    nominal_passives = passive_table["typ", 27]
    extra_nodes = [("swt", "xmirrors.swt"), ("ibias", "ibias")]

    # Read the mirror network with the units that follow the core
    staged = ITERATION / "design" / design.MIRRORS.name
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(mirrors_text(targets, design.MIRRORS.read_text()))
    mirrors = design.load(staged)
    diode, output = mirrors.device("MB3").unit, targets.groups["out_n"]
    if (diode.model, diode.w, diode.l) != (output.model, output.w, output.l):
        raise SizingError("M10 copies the V_BN diode MB3, so out_n must take MB3's unit")
    nominal_vdd = next(corner.vdd for corner in corners if corner.name == NOMINAL)

    def step(state):
        fingers, notes = size_core(targets, state["bias"], mirrors, state.get("m10"))
        tables, netlists = write_design(targets, fingers, state["passives"])
        devices = operating.devices(tables / design.MIRRORS.name, tables / design.CORE.name)
        nodes = operating.nodes(tables / design.CORE.name) + extra_nodes
        log(f"pass {len(history) + 1}: operating point at {len(corners)} corners")
        ops = operating.run_corners(corners, netlists, devices=devices, nodes=nodes)

        # Size C_QFG for the least divider, then solve C_c and R_c over every corner
        cq = qfg_capacitance(targets, ops, corners, passive_table)
        cq_side = passive_values.plate(nominal_passives, cq)
        drawn_cq = nominal_passives.capacitance(cq_side, cq_side)
        smalls = {}
        for corner in corners:
            own = passive_table[corner.passives, round(corner.temp)]
            smalls[corner.name] = small_signal(ops[corner.name], corner, drawn_cq * own.area / nominal_passives.area)
        cc, rc, predictions = solve_compensation(targets, smalls, corners, passive_table, state["passives"])
        passives = Passives(cq_side, passive_values.plate(nominal_passives, cc), passive_values.length(nominal_passives, rc))
        log(f"pass {len(history) + 1}: C_A {smalls[NOMINAL].ca_raw * 1e12:.4f} pF, C_QFG {drawn_cq * 1e12:.3f} pF, "
            f"C_c {cc * 1e12:.3f} pF, R_c {rc / 1e6:.4f} MOhm, worst phase margin "
            f"{min(found.pm_deg for found in predictions.values()):.2f} deg")
        bias = relative_bias(ops[NOMINAL], nominal_vdd)
        bias.headroom_correction = headroom_correction(targets, ops, lock, mirrors, fingers["MSW"], state["bias"])
        bias.cascode_widening = cascode_widening(targets, ops, lock, mirrors, state["bias"].cascode_widening)
        following = {"fingers": fingers, "notes": notes, "ca": smalls[NOMINAL].ca_raw, "cc": cc, "rc": rc, "cq": drawn_cq,
                     "passives": passives, "bias": bias, "m10": fingers["M10"], "ops": ops,
                     "smalls": smalls, "predictions": predictions}
        history.append(following)
        return following

    history = []
    start = {"bias": plan_bias(targets), "passives": START_PASSIVES, "fingers": None, "ca": None, "cc": None}
    final, _ = iterate(step, start, max_passes)

    # Write the converged passives, which leave the operating point as it was
    write_design(targets, final["fingers"], final["passives"], final=True)
    return Result(final["fingers"], final["notes"], final["passives"], final["cq"], final["cc"], final["rc"], final["ops"],
                  final["smalls"], final["predictions"], history, corners, passive_table)


# Pelgrom coefficients of V_T mismatch in V um, from the offset budget of the design review
A_VT = {"nfet_01v8_lvt": 5.46e-3, "pfet_01v8_lvt": 10.9e-3}

# The corner at which the V_SD floors carry the mismatch margin
MISMATCH_CORNER = "ss85_1v08"


def device_area(cell_device):
    return cell_device.unit.w * cell_device.unit.l * cell_device.fingers


@dataclasses.dataclass
class CornerReport:
    corner: object
    checks: list
    ranges: dict
    values: dict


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
    source_drain = {
        "M7": (vdd - sweep.nodes["p1"], sweep.currents["M7"]),
        "M7C": (sweep.nodes["p1"] - sweep.nodes["b"], sweep.currents["M8C"]),
        "M8": (vdd - sweep.nodes["p2"], sweep.currents["M8"]),
        "M8C": (sweep.nodes["p2"] - sweep.nodes["a"], sweep.currents["M8C"]),
    }
    saturations = {}
    for name, (vsd, current) in source_drain.items():
        saturations[name] = saturation_of(name, device[name].unit, corner, numpy.abs(current).max(), device[name].fingers, fraction)
        found.append(checks.saturation(corner.name, name, vsd, saturations[name], margin))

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
        "handover_v": math.nan if midpoint is None else midpoint, "offset_bound_mv": bound * 1e3, "qfg_tau_ms": resistance * (small.cq + small.qfg_node) * 1e3,
        "k": small.k, "mismatch_margin_mv": margin * 1e3,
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


def main(argv):
    import argparse

    from trisub import design
    from trisub.cli import progress
    from trisub.sizing import corners as corner_list, targets as target_file, sizing_report

    parser = argparse.ArgumentParser(prog="trisub size", description="size the OTA core and its mirror network from the design targets")
    parser.add_argument("--targets", type=Path, default=target_file.TARGETS, help="design targets (default design/ota.toml)")
    parser.add_argument("--report", type=Path, default=sizing_report.REPORT, help="generated report (default doc/sizing.rst)")
    args = parser.parse_args(argv)
    targets = target_file.load(args.targets)
    result = size(targets, log=progress)
    core = design.load_core(design.CORE)
    mirrors = design.load(design.MIRRORS)
    reports = [corner_report(targets, result, corner, core, mirrors) for corner in result.corners]
    lock = {corner.name for corner in corner_list.specification()}
    ranges = mirror_ranges([report for report in reports if report.corner.name in lock])
    BENCH.write_text(bench_text(BENCH.read_text(), ranges))
    args.report.write_text(sizing_report.text(targets, result, reports, core, mirrors, ranges))
    misses = [check for report in reports for check in report.checks if not check.holds]
    progress(f"converged in {len(result.history)} passes; wrote {design.CORE.name}, {design.MIRRORS.name}, the schematics and {args.report.name}")
    for check in misses:
        progress(f"miss at {check.corner}: {check.name} {check.value:.6g} {check.unit} against {check.limit:.6g} {check.unit}")
    return 0


def check_targets(targets):
    """Refuse targets whose groups do not hold exactly the core's devices of each group."""
    for name, group in targets.groups.items():
        wanted = sorted(device for device, (owner, *_) in CORE.items() if owner == name)
        if sorted(group.devices) != wanted:
            raise SizingError(f"group {name} must hold {', '.join(wanted)}, not {', '.join(group.devices)}")
    if targets.groups["casc_p"].w != targets.groups["top"].w:
        raise SizingError("the V_CP diode takes the PMOS cascodes' width and touches MB7T1, which takes the top mirror's, so both widths must agree")
    for top, output in (("top", "out_p"),):
        first, second = targets.groups[top], targets.groups[output]
        if (first.model, first.w, first.l) != (second.model, second.w, second.l):
            raise SizingError(f"M9 must take the top mirror's unit, so that V_SG9 follows V_SG7; {output} differs from {top}")


# Mirror bench ranges: the settings that trisub size writes, and the step each is rounded outward to
BENCH = ROOT / "xschem" / "benches" / "mirror.sch"
RANGE_STEPS = {"tail_low": 0.01, "tail_margin": 0.01, "sink_low": 0.1, "sink_high": 0.1}


def mirror_ranges(reports):
    """The union of the ranges that the core gives the mirror outputs over every corner, rounded outward."""
    if not reports:
        raise SizingError("no corner reports to take the mirror ranges from")
    tail_low = min(report.ranges["itail"][0] for report in reports)
    tail_margin = min(report.corner.vdd - report.ranges["itail"][1] for report in reports)
    thermal = [(report, spice.thermal_voltage(report.corner.temp)) for report in reports]
    sink_low = min(min(report.ranges[name][0] for name in ("isink1", "isink2")) / ut for report, ut in thermal)
    sink_high = max(max(report.ranges[name][1] for name in ("isink1", "isink2")) / ut for report, ut in thermal)
    values = {"tail_low": tail_low, "tail_margin": tail_margin, "sink_low": sink_low, "sink_high": sink_high}
    rounded = {}
    for name, value in values.items():
        step = RANGE_STEPS[name]
        rounded[name] = round((math.ceil if name == "sink_high" else math.floor)(round(value / step, 6)) * step, 6)
    if rounded["tail_low"] <= 0 or rounded["tail_margin"] <= 0 or not 0 < rounded["sink_low"] < rounded["sink_high"]:
        raise SizingError(f"the core gives the mirror outputs ranges that cannot be swept: {rounded}")
    return rounded


def bench_text(text, ranges):
    """The mirror bench with its range settings set to the core's."""
    for name, value in ranges.items():
        pattern = re.compile(rf"(?m)^set {name} = .*$")
        if len(pattern.findall(text)) != 1:
            raise SizingError(f"the mirror bench sets {name} {len(pattern.findall(text))} times, not once")
        text = pattern.sub(f"set {name} = {value:g}", text)
    return text
