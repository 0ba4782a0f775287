"""Layout check tests"""

import random
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from trisub import checklayout, design

CASES = Path(__file__).parent / "cases" / "layout_check"
PITCH = 10000
DIFF = (65, 20)
POLY = (66, 20)
MET1 = (68, 20)


def finger_cell(layout, name, unit, hollow):
    """Return the cell of one finger, drawn on first use with its origin away from its centre."""
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        if name not in hollow:
            length, width = round(unit.l * 1000), round(unit.w * 1000)
            cell.shapes(layout.layer(*DIFF)).insert(db.Box(-300, 0, length + 300, width))
            cell.shapes(layout.layer(*POLY)).insert(db.Box(0, -200, length, width + 200))
    return cell


def place(row, cell, mirrored, centre):
    turn = db.Trans.M90 if mirrored else db.Trans.R0
    box = cell.bbox().transformed(turn) if not cell.bbox().empty() else db.Box(0, 0, 0, 0)
    row.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, centre - box.center())))


def draw(table, description):
    """Lay out every row of the table as the generator would, then apply the case's faults."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(description.get("top", "ota_mirrors"))
    via = layout.create_cell("via_li")
    via.shapes(layout.layer(*MET1)).insert(db.Box(-100, -100, 100, 100))
    hollow = set(description.get("hollow", []))

    for number, array in enumerate(table.arrays):
        if array.name in description.get("omit_rows", []):
            continue
        row = layout.create_cell(f"row_{array.name}")

        # List the finger cells in pattern order
        first = next(letter for letter in array.pattern if letter != "-")
        dummy = table.device(array.key[first]).unit
        slots = []
        for letter in array.pattern:
            if letter == "-":
                slots.append([f"dummy_{dummy.name}", dummy, None])
            else:
                device = table.device(array.key[letter])
                slots.append([f"fing_{device.name}", device.unit, device.name])

        # Apply the case's faults to this row
        for swap in description.get("swap", []):
            if swap["row"] == array.name:
                left, right = swap["positions"]
                slots[left], slots[right] = slots[right], slots[left]
        for rename in description.get("rename", []):
            if rename["row"] == array.name:
                slot = slots[rename["position"]]
                prefix, _, name = slot[0].partition("_")
                if "unit" in rename:
                    name, slot[1] = rename["unit"], table.units[rename["unit"]]
                slot[0] = f"{prefix}_{name.lower() if rename.get('lower') else name}{rename.get('suffix', '')}"
        dummies = [position for position, letter in enumerate(array.pattern) if letter == "-"]
        omitted = {dummies[omit["dummy"]] for omit in description.get("omit", []) if omit["row"] == array.name}
        stacked = {stack["positions"][1]: stack["positions"][0] for stack in description.get("stack", []) if stack["row"] == array.name}
        shifts = {shift["device"]: db.Vector(shift.get("x_nm", 0), shift.get("y_nm", 0)) for shift in description.get("shift", []) if shift["row"] == array.name}

        # Place fingers alternately mirrored, with vias and a strap that the check must ignore
        for position, (name, unit, device) in enumerate(slots):
            row.insert(db.CellInstArray(via.cell_index(), db.Trans(db.Vector(position * PITCH + PITCH // 2, 0))))
            if position in omitted:
                continue
            centre = db.Point(position * PITCH, 0) + shifts.get(device, db.Vector(0, 0))
            if position in stacked:
                centre = db.Point(stacked[position] * PITCH, 3000)
            place(row, finger_cell(layout, name, unit, hollow), position % 2, centre)
        row.shapes(layout.layer(*MET1)).insert(db.Box(0, -3000, len(slots) * PITCH, -2500))

        # Place the row in the top cell, every other one mirrored
        turn = db.Trans.M0 if number % 2 else db.Trans.R0
        for _ in range(2 if array.name in description.get("repeat_rows", []) else 1):
            top.insert(db.CellInstArray(row.cell_index(), db.Trans(turn, db.Vector(3000, number * 30000))))
    return layout


def write_inputs(description, folder):
    """Write the case's GDS and device table into the test folder and return their paths."""
    table_path = design.MIRRORS
    if description.get("design") == "missing":
        table_path = folder / "absent.toml"
    elif description.get("design") == "garbled":
        table_path = folder / "garbled.toml"
        table_path.write_text("cell = [[[\nunit = \n")
    elif "models" in description:
        table_path = folder / "models.toml"
        text = design.MIRRORS.read_text()
        for unit, model in description["models"].items():
            text, count = re.subn(rf'(?m)^(\[unit\.{unit}\]\nmodel = )"[^"]*"', rf'\g<1>"{model}"', text)
            assert count == 1, unit
        table_path.write_text(text)

    gds = folder / "ota_mirrors.gds"
    kind = description.get("gds", "drawn")
    if kind == "garbled":
        gds.write_bytes(random.Random(20).randbytes(4096))
    elif kind != "missing":
        draw(design.load(), description).write(str(gds))
        if kind == "truncated":
            data = gds.read_bytes()
            gds.write_bytes(data[: len(data) // 2])
    return gds, table_path


def check_names(table):
    names = {"design", "gds"}
    for array in table.arrays:
        names |= {f"row {array.name}", f"fingers {array.name}", f"dummies {array.name}"}
        if array.centroid:
            names.add(f"centroid {array.name}")
    return names


def results(output):
    found = {}
    for line in output.splitlines():
        if line.startswith(("PASS ", "FAIL ")):
            found[line[5:].split(":")[0]] = line[:4]
    return found


@pytest.mark.parametrize("case", sorted(CASES.glob("*.toml")), ids=lambda path: path.stem)
def test_case(case, tmp_path, capsys):
    description = tomllib.loads(case.read_text())
    gds, table_path = write_inputs(description, tmp_path)
    status = checklayout.main(["--gds", str(gds), "--design", str(table_path)])
    output = capsys.readouterr().out
    print(f"case {case.stem}: status {status}\n{output}")

    found = results(output)
    failed = {name for name, result in found.items() if result == "FAIL"}
    assert failed == set(description["failures"]), output
    assert status == (1 if failed else 0), output
    for figure in description["figures"]:
        assert figure in output, output

    # Every check runs once the table and the GDS are read
    if not failed & {"design", "gds"}:
        assert set(found) == check_names(design.load()), output


def test_crash_fails(tmp_path, capsys, monkeypatch):
    gds, _ = write_inputs({}, tmp_path)

    def crash(row):
        raise ValueError("stand-in crash")

    monkeypatch.setattr(checklayout, "fingers", crash)
    status = checklayout.main(["--gds", str(gds)])
    printed = capsys.readouterr()
    output = printed.out
    print(output + printed.err)
    assert status == 1
    assert "FAIL check-layout: stopped by ValueError: stand-in crash" in output
    assert "Traceback" in printed.err and "stand-in crash" in printed.err
    assert "check-layout PASS" not in output


def test_built_layout(capsys):
    assert checklayout.GDS.is_file(), f"{checklayout.GDS} is missing, make layout writes it"
    status = checklayout.main([])
    output = capsys.readouterr().out
    print(output)
    assert status == 0, output
    assert set(results(output)) == check_names(design.load()), output
