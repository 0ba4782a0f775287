"""Compensation on the loop deck"""

import concurrent.futures
import dataclasses
import math
import shutil
from pathlib import Path

from trisub import bench, netlist, spice
from trisub.sizing import checks
from trisub.sizing.topology import SizingError

# Benches that each point runs, from the bench schematics
DECKS = ("loop", "ac")

# R_c is searched as a ratio to the MCPZC value at each C_c, by golden section on a log scale
RATIO_RANGE = (0.5, 3.0)
RATIO_POINTS = 10

# C_c is bracketed in steps of this factor, then bisected to the resolution
CC_STEP = 1.2
CC_STEPS = 12
CC_RESOLUTION = 0.01

# Deck points that one search may run
MOVES = 6

GOLDEN = (math.sqrt(5) - 1) / 2


@dataclasses.dataclass(frozen=True)
class Limits:
    """What every point is judged on: the phase margin of each corner, and GBW and rising slew where they bind."""
    pm_deg: dict
    gbw_hz: float
    gbw_corners: tuple
    slew_v_per_s: float
    slew_corners: tuple
    bound_corner: str


@dataclasses.dataclass(frozen=True)
class Point:
    """One drawn C_c and R_c with what the decks measured: phase margin at every corner, GBW and slew where judged."""
    cc: float
    rc: float
    passives: object
    pm_deg: dict
    gbw_hz: dict
    slew_v_per_s: dict

    def line(self):
        worst = min(self.pm_deg, key=self.pm_deg.get)
        return (f"C_c {self.cc * 1e12:.4f} pF, R_c {self.rc / 1e6:.4f} MOhm: worst phase margin {self.pm_deg[worst]:.2f} deg "
                f"at {worst}, least GBW {min(self.gbw_hz.values()) / 1e3:.2f} kHz")


def judge(point, limits):
    """Every check of a point: each corner's phase margin (R_c's upper bound at the bound corner), GBW and rising slew."""
    if missing := sorted(set(limits.pm_deg) - set(point.pm_deg)):
        raise SizingError(f"the loop deck gave no phase margin at {missing[0]}")
    if missing := sorted(set(limits.gbw_corners) - set(point.gbw_hz)):
        raise SizingError(f"the ac deck gave no GBW at {missing[0]}")
    if missing := sorted(set(limits.slew_corners) - set(point.slew_v_per_s)):
        raise SizingError(f"no rising slew at {missing[0]}")
    found = []
    for name, target in limits.pm_deg.items():
        label = "rc_upper_bound" if name == limits.bound_corner else "loop_pm"
        found.append(checks.at_least(name, label, point.pm_deg[name], target, "deg"))
    found += [checks.at_least(name, "gbw", point.gbw_hz[name], limits.gbw_hz, "Hz") for name in limits.gbw_corners]
    found += [checks.at_least(name, "slew_rise", point.slew_v_per_s[name], limits.slew_v_per_s, "V/s") for name in limits.slew_corners]
    return found


def pm_margin(point, limits):
    """The least phase margin over its target at any corner, in deg."""
    return min(check.margin for check in judge(point, limits) if check.unit == "deg")


def history_text(history, limits):
    return "\n".join(f"point {index}: {point.line()}, margin {pm_margin(point, limits):+.2f} deg"
                     for index, point in enumerate(history, 1))


def model_point(predict, wanted, rule, start_cc):
    """The least C_c, with the R_c of most margin there, at which the model meets every corner's wanted phase margin.

    predict(cc, rc) gives each corner's phase margin, and rule(cc) the MCPZC R_c. R_c is searched as
    a ratio to the rule by golden section on a log scale, and C_c is bracketed from the start in
    steps of CC_STEP, then bisected. Returns (cc, rc, margin), or None where no C_c within CC_STEPS
    steps of the start meets the targets.
    """
    def margin(cc, ratio):
        found = predict(cc, ratio * rule(cc))
        return min(found[name] - target for name, target in wanted.items())

    def best_at(cc):
        low, high = (math.log(value) for value in RATIO_RANGE)
        inner, outer = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
        first, second = margin(cc, math.exp(inner)), margin(cc, math.exp(outer))
        for _ in range(RATIO_POINTS - 2):
            if first >= second:
                high, outer, second = outer, inner, first
                inner = high - GOLDEN * (high - low)
                first = margin(cc, math.exp(inner))
            else:
                low, inner, first = inner, outer, second
                outer = low + GOLDEN * (high - low)
                second = margin(cc, math.exp(outer))
        ratio = math.exp(inner if first >= second else outer)
        return max(first, second), ratio

    # Bracket the least C_c that meets every target
    cc = start_cc
    found, ratio = best_at(cc)
    if found >= 0:
        met, missed = (cc, ratio, found), None
        for _ in range(CC_STEPS):
            cc /= CC_STEP
            found, ratio = best_at(cc)
            if found < 0:
                missed = cc
                break
            met = (cc, ratio, found)
        else:
            return met[0], met[1] * rule(met[0]), met[2]
    else:
        missed, met = cc, None
        for _ in range(CC_STEPS):
            cc *= CC_STEP
            found, ratio = best_at(cc)
            if found >= 0:
                met = (cc, ratio, found)
                break
            missed = cc
        else:
            return None

    # Bisect between the last C_c that missed and the first that met
    while met[0] / missed - 1 > CC_RESOLUTION:
        cc = math.sqrt(met[0] * missed)
        found, ratio = best_at(cc)
        if found >= 0:
            met = (cc, ratio, found)
        else:
            missed = cc
    return met[0], met[1] * rule(met[0]), met[2]


def search(evaluate, predict, rule, start_cc, limits, log=print, moves=MOVES):
    """The least C_c and its R_c at which the decks meet every corner's phase-margin target.

    The model gives each point, with each corner's target moved by what the decks measured against
    the model at the last point, and evaluate(cc, rc) runs the decks there. The search ends once
    the model's point stays within CC_RESOLUTION of a point that the decks passed. GBW and rising
    slew fall as C_c grows, so the least C_c that meets the phase margins is the point that holds
    them best. A search in which no point passes is an error with its history.
    """
    history = []
    offsets = {name: 0.0 for name in limits.pm_deg}
    best = None
    cc = start_cc
    for move in range(1, moves + 1):
        wanted = {name: target - offsets[name] for name, target in limits.pm_deg.items()}
        found = model_point(predict, wanted, rule, cc)
        if found is None:
            raise SizingError(f"the model finds no C_c within {CC_STEPS} steps of {cc * 1e12:.4f} pF that meets the "
                              f"phase-margin targets moved by the loop deck:\n{history_text(history, limits)}")
        cc, rc, _ = found
        if best is not None and abs(cc / best.cc - 1) <= CC_RESOLUTION and abs(rc / best.rc - 1) <= CC_RESOLUTION:
            return best, history
        point = evaluate(cc, rc)
        history.append(point)
        margin = pm_margin(point, limits)
        log(f"loop deck, move {move}: {point.line()}, margin {margin:+.2f} deg")
        if margin >= 0 and (best is None or point.cc < best.cc):
            best = point
        model = predict(point.cc, point.rc)
        offsets = {name: point.pm_deg[name] - model[name] for name in limits.pm_deg}
    if best is None:
        raise SizingError(f"no point of {moves} moves meets every phase-margin target on the loop deck:\n"
                          f"{history_text(history, limits)}")
    return best, history


class Decks:
    """The loop and ac decks of the bench schematics, run on one staged netlist at a time."""

    def __init__(self, folder, jobs=None):
        self.folder = Path(folder)
        shutil.rmtree(self.folder, ignore_errors=True)
        self.decks = self.folder / "benches"
        self.decks.mkdir(parents=True)
        self.jobs = spice.jobs(jobs)
        self.count = 0
        schematics = {path.stem: path for path in netlist.benches()}
        for name in DECKS:
            if name not in schematics:
                raise SizingError(f"there is no {name} bench schematic in {netlist.XSCHEM / 'benches'}")
            try:
                path = netlist.xschem(schematics[name], self.decks, f"{name}.spice")
                netlist.check_bench(path.read_text())
            except netlist.NetlistError as error:
                raise SizingError(f"the {name} bench: {error}") from None

    def run(self, ota_netlist, corners):
        """Figures of each (bench, corner) in corners, run at once on the netlist; a run that fails is an error."""
        self.count += 1
        folder = self.folder / f"point_{self.count}"
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {(name, corner): pool.submit(bench.run, name, corner, ota_netlist, folder / name / corner, self.decks)
                       for name, corner in corners}
        found, errors = {}, []
        for key, future in futures.items():
            try:
                found[key] = future.result()
            except bench.BenchError as error:
                errors.append(f"{key[0]} at {key[1]}: {error}")
        if errors:
            raise SizingError(f"{len(errors)} of {len(futures)} deck runs failed: " + "; ".join(errors))
        return found
