"""Layout check"""

import argparse
import dataclasses
import traceback
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from trisub import design
from trisub.layout import kind_of

TOP = "ota_mirrors"
GDS = design.ROOT / "build" / "layout" / f"{TOP}.gds"
GRID_UM = Fraction(5, 1000)
FINGER = "fing_"
DUMMY = "dummy_"


class LayoutError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    cell: str
    device: str | None
    x: Fraction
    y: Fraction

    @property
    def label(self):
        return self.device or "-"


class Report:
    def __init__(self):
        self.results = []

    def record(self, passed, name, text):
        self.results.append(passed)
        print(f"{'PASS' if passed else 'FAIL'} {name}: {text}", flush=True)

    @property
    def failed(self):
        return self.results.count(False)


def read(path):
    """Read a GDS and return its layout and the top cell ota_mirrors."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    tops = {cell.name: cell for cell in layout.top_cells()}
    if TOP not in tops:
        raise LayoutError(f"{path} has no top cell {TOP} (top cells: {', '.join(sorted(tops)) or 'none'})")
    return layout, tops[TOP]


def fingers(row):
    """Every finger and dummy of a row cell, left to right, with its bounding-box centre in database units."""
    found = []
    for instance in row.each_inst():
        cell = instance.cell
        if cell.name.startswith(FINGER):
            device = cell.name[len(FINGER):]
        elif cell.name.startswith(DUMMY):
            device = None
        else:
            continue
        box = cell.bbox()
        if box.empty():
            raise LayoutError(f"{cell.name} in {row.name} has no shapes")
        for trans in instance.cell_inst.each_cplx_trans():
            placed = box.transformed(trans)
            found.append(Finger(cell.name, device, Fraction(placed.left + placed.right, 2), Fraction(placed.bottom + placed.top, 2)))
    return sorted(found, key=lambda finger: finger.x)


def check_fingers(cell, array, found):
    devices = {device.name for device in cell.devices}
    for finger in found:
        if finger.device is not None and finger.device not in devices:
            return False, f"{finger.cell} names no device of {cell.name}"
        if finger.device is None and finger.cell[len(DUMMY):] not in cell.units:
            return False, f"{finger.cell} names no unit of {cell.name}"

    # Refuse two fingers on one x, whose order would be arbitrary
    for left, right in zip(found, found[1:]):
        if left.x == right.x:
            return False, f"{left.cell} and {right.cell} have one centre x, so their order is undefined"

    expected = ["-" if letter == "-" else array.key[letter] for letter in array.pattern]
    if len(found) != len(expected):
        return False, f"{len(found)} fingers where the pattern {array.pattern} has {len(expected)}"
    for position, (finger, name) in enumerate(zip(found, expected), 1):
        if finger.label != name:
            drawn = "a dummy" if finger.device is None else finger.device
            wanted = "a dummy" if name == "-" else name
            return False, f"finger {position} from the left is {drawn} where the pattern {array.pattern} has {wanted}"
    return True, f"{len(found)} fingers in the order {array.pattern}"


def check_dummies(cell, array, found):
    if not found:
        return False, "no fingers"
    ends = {"left": found[0], "right": found[-1]}
    for side, finger in ends.items():
        if finger.device is not None:
            return False, f"the {side} end is {finger.cell}, not a dummy"

    # Match each dummy's kind, from its unit's model, to the row's devices
    kinds = {kind_of(cell.device(name).unit)[0] for _, name in array.fingers()}
    if len(kinds) != 1:
        return False, f"the row holds {' and '.join(sorted(kinds)) or 'no'} devices, not devices of one kind"
    kind = kinds.pop()
    for position, finger in enumerate(found, 1):
        unit = cell.units.get(finger.cell[len(DUMMY):]) if finger.device is None else None
        if unit and kind_of(unit)[0] != kind:
            return False, f"finger {position} from the left is {finger.cell} of the {kind_of(unit)[0]} unit {unit.name}, but the row's devices are {kind}"
    return True, f"{found[0].cell} at the left end and {found[-1].cell} at the right end, every dummy {kind}"


def check_centroid(array, found, dbu):
    names = list(dict.fromkeys(name for _, name in array.fingers()))
    centres = {}
    for name in names:
        own = [finger for finger in found if finger.device == name]
        if not own:
            return False, f"{name} has no fingers"
        centres[name] = (sum(finger.x for finger in own) / len(own), sum(finger.y for finger in own) / len(own))

    # Compare the extreme centroids on each axis in nanometres
    scale = Fraction(str(dbu)) * 1000
    limit = GRID_UM * 1000
    spreads = []
    for axis, label in enumerate("xy"):
        low = min(names, key=lambda name: centres[name][axis])
        high = max(names, key=lambda name: centres[name][axis])
        spread = (centres[high][axis] - centres[low][axis]) * scale
        between = f" ({low} to {high})" if spread else ""
        spreads.append((spread, f"{float(spread):.1f} nm in {label}{between}"))
    passed = all(spread <= limit for spread, _ in spreads)
    return passed, f"largest centroid distance {spreads[0][1]} and {spreads[1][1]}, limit {float(limit):.1f} nm"


def check(gds, table, report):
    try:
        cell = design.load(table)
        for unit in cell.units.values():
            kind_of(unit)
    except design.DesignError as error:
        report.record(False, "design", str(error))
        return
    report.record(True, "design", f"{table} has {len(cell.arrays)} rows")

    try:
        layout, top = read(gds)
    except LayoutError as error:
        report.record(False, "gds", str(error))
        return
    report.record(True, "gds", f"{gds} has the top cell {TOP}, database unit {layout.dbu} um")

    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + instance.cell_inst.size()

    for array in cell.arrays:
        name = f"row_{array.name}"
        checks = ["fingers", "dummies"] + (["centroid"] if array.centroid else [])
        count = placed.get(name, 0)
        if count == 0:
            report.record(False, f"row {array.name}", f"{name} is not placed in {TOP}")
            for check_name in checks:
                report.record(False, f"{check_name} {array.name}", f"not run, {name} is missing")
            continue
        report.record(count == 1, f"row {array.name}", f"{name} placed {'once' if count == 1 else f'{count} times'} in {TOP}")

        # Check the fingers in the row's own coordinates
        try:
            found = fingers(layout.cell(name))
        except LayoutError as error:
            for check_name in checks:
                report.record(False, f"{check_name} {array.name}", str(error))
            continue
        passed, text = check_fingers(cell, array, found)
        report.record(passed, f"fingers {array.name}", text)
        passed, text = check_dummies(cell, array, found)
        report.record(passed, f"dummies {array.name}", text)
        if array.centroid:
            passed, text = check_centroid(array, found, layout.dbu)
            report.record(passed, f"centroid {array.name}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trisub check-layout", description="Check the rows, dummies and common centroids of ota_mirrors in its GDS")
    parser.add_argument("--gds", type=Path, default=GDS, help=f"GDS to check (default {GDS.relative_to(design.ROOT)})")
    parser.add_argument("--design", type=Path, default=design.MIRRORS, help=f"device table (default {design.MIRRORS.relative_to(design.ROOT)})")
    args = parser.parse_args(argv)

    report = Report()
    print(f"check-layout: {args.gds} against {args.design}", flush=True)
    try:
        check(args.gds, args.design, report)
    except Exception as error:
        report.record(False, "check-layout", f"stopped by {type(error).__name__}: {error}")
        traceback.print_exc()

    if report.failed or not report.results:
        print(f"check-layout FAIL: {report.failed} of {len(report.results)} checks failed", flush=True)
        return 1
    print(f"check-layout PASS: {len(report.results)} checks passed", flush=True)
    return 0
