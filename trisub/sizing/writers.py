"""Design tables, bench ranges and pass records"""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from trisub import design, netlist, schematic, spice
from trisub.sizing.topology import CORE, CORE_PORTS, MIRROR_UNITS, STACK, SizingError

# Mirror bench ranges: the settings that trisub size writes, and the step each is rounded outward to
BENCH = design.ROOT / "xschem" / "benches" / "mirror.sch"
RANGE_STEPS = {"tail_low": 0.01, "tail_margin": 0.01, "sink_low": 0.1, "sink_high": 0.1}

# The labels that the written schematics give as their source
SOURCES = ("design/ota_mirrors.toml", "design/ota_core.toml")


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


def stage_design(targets, fingers, passives, folder, sources=None):
    """Write both design tables, the schematics and their netlists under one folder, and return the three subfolders."""
    folder = Path(folder)
    tables, schematics, netlists = folder / "design", folder / "xschem", folder / "netlist"
    tables.mkdir(parents=True, exist_ok=True)
    (tables / design.MIRRORS.name).write_text(mirrors_text(targets, design.MIRRORS.read_text()))
    (tables / design.CORE.name).write_text(core_text(targets, fingers, passives))
    schematic.write_all(tables / design.MIRRORS.name, tables / design.CORE.name, schematics, sources)
    netlist.write_cells(netlists, schematics, tables / design.MIRRORS.name, tables / design.CORE.name)
    return tables, schematics, netlists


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


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(float(value)) if math.isfinite(value) else ("nan" if math.isnan(value) else ("inf" if value > 0 else "-inf"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise SizingError(f"a pass record cannot hold {value!r}")


def toml_table(name, entries):
    return [f"[{name}]", *(f'"{key}" = {toml_value(value)}' for key, value in entries.items()), ""]


def pass_text(record):
    """One pass of the sizer as TOML: what it sized, solved and read at every corner."""
    bias = record.bias
    lines = ["# Sizer pass, written by trisub size", f"pass = {record.number}", ""]
    lines += toml_table("fingers", record.fingers)
    lines += toml_table("compensation", {"ca": record.ca, "cq": record.cq, "cc": record.cc, "rc": record.rc,
                                         **dataclasses.asdict(record.passives)})
    lines += toml_table("notes", {"tail_ratio": record.notes["tail_ratio"],
                                  **{f"switch_margin_{name}": value for name, value in record.notes["switch_margins"].items()}})
    lines += toml_table("bias", {"process": bias.corner[0], "temp": float(bias.corner[1]), "top_current": bias.top_current,
                                 "cascode_current": bias.cascode_current, "replica_drop": bias.replica_drop,
                                 "cascode_widening": bias.cascode_widening})
    lines += toml_table("bias.vds", bias.vds)
    lines += toml_table("bias.vsb", bias.vsb)
    lines += toml_table("bias.headroom_correction", {f"{process}{temp:g}": value for (process, temp), value in bias.headroom_correction.items()})
    for name, small in record.smalls.items():
        found = record.predictions[name]
        lines += toml_table(f"corner.{name}", {"gm1": small.gm1, "gm2": small.gm2, "ro1": small.ro1, "ro2": small.ro2, "ca_raw": small.ca_raw,
                                               "qfg_node": small.qfg_node, "cq": small.cq, "k": small.k, "mirror_pole": small.mirror_pole,
                                               "c_tail": small.c_tail, "gain_db": found.gain_db, "gbw_hz": found.gbw_hz,
                                               "ugf_hz": found.ugf_hz, "pm_deg": found.pm_deg})
    return "\n".join(lines).rstrip() + "\n"


def read_pass(path):
    """A pass record written by pass_text, refusing a missing or garbled file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read the pass record {path}: {error}") from None
    if missing := [key for key in ("pass", "fingers", "compensation", "bias", "corner") if key not in data]:
        raise SizingError(f"the pass record {path} has no {', '.join(missing)}")
    return data
