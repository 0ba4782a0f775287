"""MIM capacitor and poly resistor values"""

import concurrent.futures
import dataclasses
import math
from pathlib import Path

from trisub import spice
from trisub.design import ROOT

FOLDER = ROOT / "build" / "sizing" / "passives"
CAPACITOR = "cap_mim_m3_1"
RESISTOR = "res_xhigh_po_0p35"
TEMPERATURES = (-40, 27, 85)
KINDS = ("low", "typ", "high")

# Two sizes of each passive, so that the fit separates area from perimeter and body from ends
PLATES = (10.0, 40.0)
LENGTHS = (20.0, 80.0)

# Least and greatest drawn sizes the sizer may write, in um
PLATE_RANGE = (2.0, 100.0)
LENGTH_RANGE = (1.0, 2000.0)
GRID = 0.01


class PassiveError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Passives:
    """Capacitance per um^2 and per um of perimeter, and resistance per um and of both ends."""
    kind: str
    temp: float
    area: float
    perimeter: float
    per_length: float
    ends: float

    def capacitance(self, w, l):
        return self.area * w * l + self.perimeter * 2 * (w + l)

    def resistance(self, l):
        return self.per_length * l + self.ends


def deck(kind, temp):
    """Two capacitors and two resistors, the capacitors read by AC at 1 kHz and the resistors by 1 uA."""
    lines = [f"* passives {kind} {temp} C", spice.header("tt", temp, passives=kind).rstrip()]
    for number, side in enumerate(PLATES):
        lines.append(f"vc{number} c{number} 0 dc 0 ac 1")
        lines.append(f"xc{number} c{number} 0 sky130_fd_pr__{CAPACITOR} W={side:g} L={side:g} MF=1")
    for number, length in enumerate(LENGTHS):
        lines.append(f"ir{number} 0 r{number} 1u")
        lines.append(f"xr{number} r{number} 0 0 sky130_fd_pr__{RESISTOR} L={length:g} mult=1")
    lines += [".control", "op"]
    lines += [f"let r{number}_value = v(r{number})/1u" for number in range(len(LENGTHS))]
    lines += [f'echo "r{number} = $&r{number}_value"' for number in range(len(LENGTHS))]
    lines += ["ac lin 1 1k 1k"]
    lines += [f"let c{number}_value = -imag(i(vc{number}))/(2*pi*1e3)" for number in range(len(PLATES))]
    lines += [f'echo "c{number} = $&c{number}_value"' for number in range(len(PLATES))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(kind, temp, capacitances, resistances):
    """Area and perimeter density from two square plates, and resistance per um and of the ends from two lengths."""
    (small, large), (short, long) = PLATES, LENGTHS
    values = list(capacitances) + list(resistances)
    if len(capacitances) != 2 or len(resistances) != 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise PassiveError(f"passives at {kind} {temp:g} C read {values}, which are not four positive values")
    # C = a s^2 + 4 p s for a square plate of side s
    area = (capacitances[1] / large - capacitances[0] / small) / (large - small)
    perimeter = (capacitances[0] / small - area * small) / 4
    per_length = (resistances[1] - resistances[0]) / (long - short)
    ends = resistances[0] - per_length * short
    if area <= 0 or per_length <= 0:
        raise PassiveError(f"passives at {kind} {temp:g} C give a density that is not positive")
    return Passives(kind, float(temp), area, perimeter, per_length, ends)


def measure(kind, temp, folder):
    """One passive corner at one temperature, in its own run folder."""
    run = Path(folder) / f"{kind}_{temp}"
    figures = spice.figures(spice.run(deck(kind, temp), run, "passives"))
    if missing := [name for name in ("c0", "c1", "r0", "r1") if name not in figures]:
        raise PassiveError(f"the passives run {run} printed no {', '.join(missing)}")
    return fit(kind, temp, (figures["c0"], figures["c1"]), (figures["r0"], figures["r1"]))


def characterise(folder=FOLDER, workers=None):
    """Passives for every kind at every temperature, one ngspice run each, as many at once as there are cores."""
    workers = spice.jobs(workers)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(kind, temp): pool.submit(measure, kind, temp, folder) for kind in KINDS for temp in TEMPERATURES}
    return {key: future.result() for key, future in futures.items()}


def plate(passives, capacitance):
    """The side of a square MIM plate for a capacitance, on the grid."""
    if not capacitance > 0:
        raise PassiveError(f"a capacitance of {capacitance} F cannot be drawn")
    # Solve a s^2 + 4 p s = C
    a, p = passives.area, passives.perimeter
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * capacitance)) / (2 * a)
    side = round(side / GRID) * GRID
    if not PLATE_RANGE[0] <= side <= PLATE_RANGE[1]:
        raise PassiveError(f"{capacitance * 1e12:.3f} pF needs a plate of {side:.2f} um, outside {PLATE_RANGE[0]:g} to {PLATE_RANGE[1]:g} um")
    return round(side, 2)


def length(passives, resistance):
    """The length of the poly resistor for a resistance, on the grid."""
    if not resistance > passives.ends:
        raise PassiveError(f"a resistance of {resistance:.4g} Ohm is under the ends' own {passives.ends:.4g} Ohm")
    drawn = round((resistance - passives.ends) / passives.per_length / GRID) * GRID
    if not LENGTH_RANGE[0] <= drawn <= LENGTH_RANGE[1]:
        raise PassiveError(f"{resistance / 1e6:.3f} MOhm needs {drawn:.2f} um of poly, outside {LENGTH_RANGE[0]:g} to {LENGTH_RANGE[1]:g} um")
    return round(drawn, 2)
