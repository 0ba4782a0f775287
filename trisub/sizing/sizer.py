"""OTA sizer"""

import argparse
import dataclasses
import math
import os
import shutil
from pathlib import Path

from trisub import design, netlist
from trisub.cli import progress, project_error
from trisub.sizing import corners as corner_list
from trisub.sizing import (loop_search, operating, passives as passive_values, prediction, sizing_report, targets as target_file,
                           top_level, writers)
from trisub.sizing.bias import Bias, cascode_widening, headroom_correction, measured_bias, start_bias
from trisub.sizing.compensation import (START_PASSIVES, DrawnPassives, loop_stages, margin_targets, passive_scales, predict_at,
                                        qfg_capacitance, solve_compensation)
from trisub.sizing.corner_checks import corner_report
from trisub.sizing.corners import NOMINAL
from trisub.sizing.equations import mcpzc_resistor
from trisub.sizing.groups import size_core
from trisub.sizing.small_signal import small_signal
from trisub.sizing.topology import SizingError, check_targets

ITERATION = design.ROOT / "build" / "sizing"

# Nodes of the mirror network that the operating point reads beside the core's
EXTRA_NODES = [("swt", "xmirrors.swt"), ("ibias", "ibias")]

# Where the loop-deck search holds GBW and rising slew, and the crossing that bounds R_c from above
GBW_CORNER = ("ss", 85)
SLEW_CORNER = ("fs", 27)
BOUND_CORNER = "ffm40_1v32_highrc"


@dataclasses.dataclass(frozen=True, kw_only=True)
class Pass:
    """One pass of the loop: the sizes it drew, what it read and solved, and the bias and passives for the next."""
    number: int
    bias: Bias
    passives: DrawnPassives
    fingers: dict | None = None
    notes: dict = dataclasses.field(default_factory=dict)
    ca: float | None = None
    cq: float | None = None
    cc: float | None = None
    rc: float | None = None
    ops: dict = dataclasses.field(default_factory=dict)
    smalls: dict = dataclasses.field(default_factory=dict)
    predictions: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True, kw_only=True)
class Result:
    """The converged sizes with what the last pass read and predicted."""
    fingers: dict
    notes: dict
    passives: DrawnPassives
    cq: float
    cc: float
    rc: float
    ops: dict
    smalls: dict
    predictions: dict
    history: list
    corners: list
    passive_table: dict
    trials: list = dataclasses.field(default_factory=list)
    deck: object = None
    deck_history: list = dataclasses.field(default_factory=list)
    deck_limits: object = None
    extracted: dict = dataclasses.field(default_factory=dict)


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


def iterate(step, start, max_passes=10, tolerance=0.01):
    """Run step(record, number) until the fingers are unchanged and C_A and C_c move by less than the tolerance.

    step returns the next record, which holds fingers, ca and cc. A loop that has not converged
    after max_passes is an error that prints its history. Returns the last record and the history.
    """
    history = []
    record = start
    for number in range(1, max_passes + 1):
        following = step(record, number)
        history.append(following)
        if record is not start and following.fingers == record.fingers \
                and changed(record.ca, following.ca) < tolerance and changed(record.cc, following.cc) < tolerance:
            return following, history
        record = following
    lines = [f"pass {index}: C_A {entry.ca * 1e12:.4f} pF, C_c {entry.cc * 1e12:.4f} pF, fingers "
             + " ".join(f"{name} {count}" for name, count in entry.fingers.items())
             for index, entry in enumerate(history, 1)]
    raise SizingError(f"the sizes did not converge in {max_passes} passes:\n" + "\n".join(lines))


def size(targets, max_passes=10, log=print, jobs=None):
    """Size the core from the tables and the operating point at every corner until the sizes converge."""
    check_targets(targets)
    corners = corner_list.every()
    lock = [corner for corner in corners if corner.name in {found.name for found in corner_list.specification()}]
    if NOMINAL not in [corner.name for corner in corners]:
        raise SizingError(f"the corner list has no {NOMINAL}")
    nominal = next(corner for corner in corners if corner.name == NOMINAL)
    table_corners = list(dict.fromkeys((corner.process, corner.temp) for corner in lock))
    try:
        crossing_pm = corner_list.row_limit("phase_margin", "min")
        gbw_hz = corner_list.row_limit("gbw", "min") * 1e3
    except corner_list.CornerError as error:
        raise SizingError(str(error)) from None
    wanted = margin_targets(targets, corners, {corner.name for corner in lock}, crossing_pm)

    # Refuse corners that the two searches cannot judge, before any simulation
    limits = loop_search.Limits(
        pm_deg=wanted, gbw_hz=gbw_hz, gbw_corners=tuple(corner.name for corner in lock if (corner.process, corner.temp) == GBW_CORNER),
        slew_v_per_s=targets.limits["slew_v_per_us"] * 1e6,
        slew_corners=tuple(corner.name for corner in lock if (corner.process, corner.temp) == SLEW_CORNER), bound_corner=BOUND_CORNER)
    if BOUND_CORNER not in wanted or not limits.gbw_corners or not limits.slew_corners:
        raise SizingError(f"the corners hold no {BOUND_CORNER}, or no corner at {GBW_CORNER} or {SLEW_CORNER}")
    top_level.watched(corners)
    log("characterising the MIM capacitor and the poly resistor")
    passive_table = passive_values.characterise(workers=jobs)
    nominal_passives = passive_table["typ", 27]
    settings = operating.follower(targets)

    # Read the mirror network with the units that follow the core
    staged = ITERATION / "design" / design.MIRRORS.name
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(writers.mirrors_text(targets, design.MIRRORS.read_text()))
    mirrors = design.load(staged)
    diode, output = mirrors.device("MB3").unit, targets.groups["out_n"]
    if (diode.model, diode.w, diode.l) != (output.model, output.w, output.l):
        raise SizingError("M10 copies the V_BN diode MB3, so out_n must take MB3's unit")

    level = targets.groups["top"].level
    count = [0]

    def step(previous, _):
        count[0] += 1
        number = count[0]
        m10 = previous.fingers["M10"] if previous.fingers else None
        fingers, notes = size_core(targets, previous.bias, mirrors, table_corners, m10, top_level=level)
        notes["top_level"] = level
        tables, _, netlists = writers.stage_design(targets, fingers, previous.passives, ITERATION)
        devices = operating.devices(tables / design.MIRRORS.name, tables / design.CORE.name)
        nodes = operating.nodes(tables / design.CORE.name) + EXTRA_NODES
        log(f"pass {number}: operating point at {len(corners)} corners")
        ops = operating.run_corners(corners, netlists, devices=devices, nodes=nodes, workers=jobs, settings=settings)

        # Size C_QFG for the least divider, then solve C_c and R_c over every corner
        cq = qfg_capacitance(targets, ops, corners, passive_table)
        cq_side = passive_values.plate(nominal_passives, cq)
        drawn_cq = nominal_passives.capacitance(cq_side, cq_side)
        smalls = {corner.name: small_signal(ops[corner.name], corner) for corner in corners}
        cc, rc, predictions = solve_compensation(targets, smalls, corners, passive_table, previous.passives, wanted)
        passives = DrawnPassives(cq_side, passive_values.plate(nominal_passives, cc), passive_values.length(nominal_passives, rc))
        log(f"pass {number}: C_A {smalls[NOMINAL].ca_raw * 1e12:.4f} pF, C_QFG {drawn_cq * 1e12:.3f} pF, "
            f"C_c {cc * 1e12:.3f} pF, R_c {rc / 1e6:.4f} MOhm, worst phase margin "
            f"{min(found.pm_deg for found in predictions.values()):.2f} deg")

        # Take the next bias from this operating point, with the switch and cascode corrections it measured
        correction = headroom_correction(targets, ops, lock, mirrors, fingers["MSW"], previous.bias, table_corners)
        widening = cascode_widening(targets, ops, lock, mirrors, previous.bias.cascode_widening)
        record = Pass(number=number, bias=measured_bias(ops[NOMINAL], nominal, correction, widening), passives=passives,
                      fingers=fingers, notes=notes, ca=smalls[NOMINAL].ca_raw, cq=drawn_cq, cc=cc, rc=rc, ops=ops,
                      smalls=smalls, predictions=predictions)
        (ITERATION / f"pass_{number}.toml").write_text(writers.pass_text(record))
        return record

    # Lower the top mirror's level until its cascodes keep their saturation voltage or M5 or M6 loses its room
    record = Pass(number=0, bias=start_bias(targets, nominal), passives=START_PASSIVES)
    trials, finals = [], {}
    while level is not None:
        try:
            final, history = iterate(step, record, max_passes)
        except Exception as error:
            # A lower level that the loop cannot size ends the search, and the levels before it stand
            if not trials or not project_error(error):
                raise
            trials.append(top_level.failed(level, error))
            log(f"top mirror at {trials[-1].line()}")
            break
        core = design.load_core(ITERATION / "design" / design.CORE.name)
        device = {entry.name: entry for entry in core.devices + mirrors.devices}
        trials.append(top_level.trial(level, final.ops, corners, device, targets.limits["saturation_fraction"],
                                      sorted(final.fingers.items())))
        finals[level] = (final, history)
        log(f"top mirror at {trials[-1].line()}")
        level = top_level.following(trials)
        record = dataclasses.replace(final, number=0)
    chosen_trial = top_level.choose(trials)
    final, history = finals[chosen_trial.level]
    if len(trials) > 1:
        log(f"top mirror: chose {chosen_trial.line()}")

    # Move C_c and R_c on the loop deck from the model's solution
    chosen, deck_history = deck_compensation(targets, final, corners, passive_table, limits, jobs, log)
    predictions = predict_at(targets, final.smalls, corners, passive_table, chosen.passives, chosen.cc, chosen.rc)
    extracted = predict_at(targets, final.smalls, corners, passive_table, chosen.passives, chosen.cc, chosen.rc,
                           targets.compensation["extraction_share"])
    return Result(fingers=final.fingers, notes=final.notes, passives=chosen.passives, cq=final.cq, cc=chosen.cc, rc=chosen.rc,
                  ops=final.ops, smalls=final.smalls, predictions=predictions, history=history, corners=corners,
                  passive_table=passive_table, trials=trials, deck=chosen, deck_history=deck_history, deck_limits=limits,
                  extracted=extracted)


def deck_compensation(targets, final, corners, passive_table, limits, jobs, log):
    """C_c and R_c that the loop deck holds at every corner, searched from the last pass's model solution."""
    nominal = passive_table["typ", 27]
    decks = loop_search.Decks(ITERATION / "decks", jobs)
    runs = [("loop", corner.name) for corner in corners] + [("ac", name) for name in limits.gbw_corners]
    by_name = {corner.name: corner for corner in corners}

    def evaluate(cc, rc):
        passives = DrawnPassives(final.passives.cq_side, passive_values.plate(nominal, cc), passive_values.length(nominal, rc))
        drawn_cc = nominal.capacitance(passives.cc_side, passives.cc_side)
        _, _, netlists = writers.stage_design(targets, final.fingers, passives, decks.folder / f"design_{decks.count + 1}")
        found = decks.run(netlists / "ota.spice", runs)

        # Rising slew with the tail node's own capacitance, as the corner checks take it
        slew = {}
        for name in limits.slew_corners:
            cc_scale, _ = passive_scales(by_name[name], passive_table, passives)
            slew[name] = abs(final.ops[name].devices["MTP"]["id"]) / (drawn_cc * cc_scale + final.smalls[name].c_tail)
        return loop_search.Point(cc=drawn_cc, rc=nominal.resistance(passives.rc_length), passives=passives,
                                 pm_deg={corner.name: found["loop", corner.name]["pm_deg"] for corner in corners},
                                 gbw_hz={name: found["ac", name]["gbw_khz"] * 1e3 for name in limits.gbw_corners}, slew_v_per_s=slew)

    stages = loop_stages(targets, final.smalls, corners, passive_table, final.passives)

    def predict(cc, rc):
        return {stage.name: prediction.unity_gain(stage, cc, rc)[1] for stage in stages}

    def rule(cc):
        return mcpzc_resistor(final.smalls[NOMINAL].gm2, targets.c_load, cc)

    log(f"loop deck: searching C_c and R_c at {len(corners)} corners from the model's C_c {final.cc * 1e12:.4f} pF")
    chosen, history = loop_search.search(evaluate, predict, rule, final.cc, limits, log)
    log(f"loop deck: chose {chosen.line()} after {len(history)} points")
    return chosen, history


def outputs(report):
    """The committed files that a sizing run rewrites, each with the place it is staged in first."""
    stage = ITERATION / "final"
    found = {
        design.MIRRORS: stage / "design" / design.MIRRORS.name,
        design.CORE: stage / "design" / design.CORE.name,
        writers.BENCH: stage / "bench" / writers.BENCH.name,
        Path(report): stage / "report" / Path(report).name,
    }
    for name in ("ota_mirrors.sch", "ota_core.sch", "ota_core.sym", "ota.sch", "ota.sym"):
        found[netlist.XSCHEM / name] = stage / "xschem" / name
    return found


def check_outputs(paths):
    """Refuse a run whose outputs cannot be written, before any simulation."""
    for path in paths:
        folder = Path(path).parent
        if not folder.is_dir():
            raise SizingError(f"cannot write {path}: the folder {folder} does not exist")
        if not os.access(folder, os.W_OK) or (Path(path).exists() and not os.access(path, os.W_OK)):
            raise SizingError(f"cannot write {path}: permission denied")

    # The run folder may not exist yet, so its nearest existing parent must take it
    folder = ITERATION
    while not folder.exists():
        folder = folder.parent
    if not folder.is_dir() or not os.access(folder, os.W_OK):
        raise SizingError(f"cannot write the run folder {ITERATION}: {folder} cannot be written")


def stage_outputs(targets, result, report, staged):
    """Write every output of a converged run into its staging place, and return the corner reports."""
    shutil.rmtree(ITERATION / "final", ignore_errors=True)
    tables, _, _ = writers.stage_design(targets, result.fingers, result.passives, ITERATION / "final", writers.SOURCES)
    core = design.load_core(tables / design.CORE.name)
    mirrors = design.load(tables / design.MIRRORS.name)
    reports = [corner_report(targets, result, corner, core, mirrors) for corner in result.corners]
    lock = {corner.name for corner in corner_list.specification()}
    ranges = writers.mirror_ranges([entry for entry in reports if entry.corner.name in lock])
    for path, text in ((staged[writers.BENCH], writers.bench_text(writers.BENCH.read_text(), ranges)),
                       (staged[Path(report)], sizing_report.text(targets, result, reports, core, mirrors, ranges))):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return reports


def main(argv):
    parser = argparse.ArgumentParser(prog="trisub size", description="size the OTA core and its mirror network from the design targets")
    parser.add_argument("--targets", type=Path, default=target_file.TARGETS, help="design targets (default design/ota.toml)")
    parser.add_argument("--report", type=Path, default=sizing_report.REPORT, help="generated report (default doc/sizing.rst)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: TRISUB_JOBS, else one a core)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        raise SizingError(f"--jobs must be at least 1, not {args.jobs}")
    targets = target_file.load(args.targets)
    staged = outputs(args.report)
    check_outputs(staged)

    # Stage every output, then move them into place together
    result = size(targets, log=progress, jobs=args.jobs)
    reports = stage_outputs(targets, result, args.report, staged)
    for path, source in staged.items():
        shutil.move(source, path)

    # Netlist again from xschem/, because each netlist names the schematic it was made from
    netlist.write_cells()

    misses = sizing_report.misses(result, reports)
    progress(f"converged in {len(result.history)} passes; wrote {design.CORE.name}, {design.MIRRORS.name}, the schematics and {args.report.name}")
    for check in misses:
        progress(f"miss at {check.corner}: {check.name} {check.value:.6g} {check.unit} against {check.limit:.6g} {check.unit}")
    progress(f"{len(misses)} checks miss, listed in the Misses section of {design.relative(args.report)}" if misses
             else "every check holds at every corner")
    return 0
