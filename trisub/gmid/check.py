"""Tables against fresh operating points"""

import concurrent.futures
import dataclasses
import math
from pathlib import Path

from trisub import spice
from trisub.gmid import grid, table
from trisub.gmid.build import instance

TOLERANCES = {"id": 2.0, "gm": 2.0, "gds": 5.0}


@dataclasses.dataclass(frozen=True)
class Bias:
    device: str
    process: str
    temp: float
    w: float
    l: float
    vgs: float
    vds: float
    vsb: float = 0.0
    fingers: int = 1

    @property
    def label(self):
        corner = grid.corner(self.process, self.temp).name
        return (f"{self.device} {corner} W {self.w:g} L {self.l:g}" + (f" x{self.fingers}" if self.fingers > 1 else "")
                + f" V_GS {self.vgs:g} V_DS {self.vds:g} V_SB {self.vsb:g}")


# Points off the grid in V_GS, V_DS and V_SB, where the core's devices work
POINTS = (
    Bias("nfet_01v8_lvt", "tt", 27, 1, 8, 0.287, 0.137, 0.055),
    Bias("nfet_01v8_lvt", "tt", 27, 5, 8, 0.333, 0.455, 0.315),
    Bias("nfet_01v8_lvt", "tt", 27, 1, 2, 0.412, 0.083, 0.123),
    Bias("nfet_01v8_lvt", "tt", 27, 5, 2, 0.453, 0.627, 0.234),
    Bias("nfet_01v8_lvt", "ss", 85, 1, 8, 0.287, 0.137, 0.055),
    Bias("nfet_01v8_lvt", "ss", 85, 5, 8, 0.333, 0.455, 0.315),
    Bias("nfet_01v8_lvt", "ss", 85, 1, 2, 0.412, 0.083, 0.123),
    Bias("nfet_01v8_lvt", "ss", 85, 3, 4, 0.517, 0.965, 0.455),
    Bias("pfet_01v8_lvt", "tt", 27, 5, 8, 0.217, 0.345),
    Bias("pfet_01v8_lvt", "tt", 27, 1, 8, 0.383, 0.187),
    Bias("pfet_01v8_lvt", "tt", 27, 5, 2, 0.296, 0.713),
    Bias("pfet_01v8_lvt", "tt", 27, 1, 4, 0.452, 0.082),
    Bias("pfet_01v8_lvt", "fs", 27, 5, 8, 0.217, 0.345),
    Bias("pfet_01v8_lvt", "fs", 27, 1, 8, 0.383, 0.187),
    Bias("pfet_01v8_lvt", "fs", 27, 0.55, 1, 0.164, 0.533),
    Bias("pfet_01v8_lvt", "fs", 27, 7, 20, 0.253, 1.117),
    Bias("nfet_03v3_nvt", "tt", 27, 1, 0.6, -0.237, 0.417, 0.115),
    Bias("nfet_03v3_nvt", "tt", 27, 4, 0.9, -0.152, 0.622, 0.342),
    Bias("nfet_03v3_nvt", "tt", 27, 0.42, 0.5, -0.055, 0.183, 0.045),
    Bias("nfet_03v3_nvt", "ff", -40, 1, 0.6, -0.237, 0.417, 0.115),
    Bias("nfet_03v3_nvt", "ff", -40, 4, 0.9, -0.152, 0.622, 0.342),
    Bias("nfet_03v3_nvt", "ff", -40, 0.7, 0.5, 0.073, 0.955, 0.265),
)

# Points at lengths between the table's, which the lookup interpolates and flags
INTERPOLATED = (
    Bias("nfet_01v8_lvt", "tt", 27, 1, 3, 0.3, 0.3),
    Bias("nfet_01v8_lvt", "tt", 27, 1, 6, 0.3, 0.3),
    Bias("pfet_01v8_lvt", "tt", 27, 1, 3, 0.3, 0.3),
    Bias("pfet_01v8_lvt", "tt", 27, 5, 12, 0.25, 0.4),
)

# The schematic's form of a multi-finger device at a process corner, on the grid so that only the form differs
FINGER_FORM = Bias("pfet_01v8_lvt", "ss", 85, 1, 8, 0.3, 0.6, 0.0, fingers=16)

# The slope factor by a second route: two points of I_D in weak inversion, 10 mV apart
SLOPE = (Bias("nfet_01v8_lvt", "tt", 27, 1, 8, 0.0, 0.6), Bias("nfet_01v8_lvt", "tt", 27, 1, 8, 0.01, 0.6))


def deck(points):
    """One deck of separate single-device circuits, each with its own sources, at one corner."""
    first = points[0]
    if any((point.process, point.temp) != (first.process, first.temp) for point in points):
        raise ValueError("one deck holds one corner")
    lines = [f"* fresh operating points at {grid.corner(first.process, first.temp).name}",
             f".lib {spice.pdk_root() / spice.MODELS} {first.process}", f".temp {first.temp:g}"]
    prints = []
    for number, point in enumerate(points):
        device = grid.device(point.device)
        sign = -1 if device.kind == "pmos" else 1
        lines += [f"vg{number} g{number} 0 {sign * point.vgs:.6g}", f"vd{number} d{number} 0 {sign * point.vds:.6g}",
                  f"vb{number} b{number} 0 {-sign * point.vsb:.6g}"]
        line = instance(f"{number}", device, point.w, point.l, f"d{number}", f"g{number}", f"b{number}")
        if point.fingers > 1:
            line = line.replace("mult=1 m=1", f"mult={point.fingers} m={point.fingers}")
        lines.append(line)
        for quantity in ("id", "gm", "gds"):
            prints.append(f"print @m.x{number}.m{device.subcircuit}[{quantity}]")
    lines += [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(points, folder):
    """id, gm and gds of every point from fresh ngspice runs, one run a corner."""
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.process, point.temp), []).append(index)

    def run(key):
        indices = groups[key]
        corner = grid.corner(*key).name
        text = spice.run(deck([points[index] for index in indices]), Path(folder) / corner, "fresh")
        found = {}
        for line in text.splitlines():
            name, _, value = line.partition("=")
            found[name.strip().lower()] = value.strip()
        results = {}
        for number, index in enumerate(indices):
            device = grid.device(points[index].device)
            values = {}
            for quantity in ("id", "gm", "gds"):
                key_name = f"@m.x{number}.m{device.subcircuit}[{quantity}]"
                try:
                    values[quantity] = float(found[key_name])
                except (KeyError, ValueError):
                    raise spice.SpiceError(f"the fresh run at {corner} printed no {key_name}") from None
            results[index] = values
        return results

    merged = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for results in pool.map(run, list(groups)):
            merged.update(results)
    return [merged[index] for index in range(len(points))]


def compare(points, fresh, folder=grid.TABLES):
    """Each point's table value, fresh value and error in percent, with the verdict against the tolerances."""
    rows = []
    for point, values in zip(points, fresh):
        looked = table.lookup(point.device, point.process, point.temp, point.l, point.w, point.vds, point.vsb,
                              vgs=point.vgs, folder=folder)
        errors = {quantity: 100 * (point.fingers * looked[quantity] / values[quantity] - 1) for quantity in TOLERANCES}
        passed = all(abs(errors[quantity]) <= limit for quantity, limit in TOLERANCES.items())
        rows.append({"point": point, "table": looked, "fresh": values, "errors": errors, "passed": passed})
    return rows


def second_route(folder):
    """n from two fresh points of I_D in weak inversion, against n from the table's gm/ID maximum."""
    low, high = simulate(SLOPE, folder)
    first, second = SLOPE
    thermal = spice.thermal_voltage(first.temp)
    if low["id"] <= 0 or high["id"] <= low["id"]:
        raise spice.SpiceError(f"the slope points give I_D {low['id']:g} A and {high['id']:g} A, which do not rise")
    route = (second.vgs - first.vgs) / (thermal * math.log(high["id"] / low["id"]))
    tabled = table.slope_factor(first.device, first.process, first.temp, first.l, first.w, first.vds, first.vsb)
    return route, tabled
