"""Layout generator tests"""

import os
import re
import shutil
from pathlib import Path

import pytest

from trisub import checklayout, cli, design, layout

TABLE = design.MIRRORS
HAVE_MAGIC = shutil.which("magic") is not None and (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / layout.MAGICRC).is_file()


@pytest.fixture(scope="module")
def cell():
    return design.load(TABLE)


@pytest.fixture(scope="module")
def drawn(cell):
    return layout.script_for(cell)


def changed(tmp_path, old, new):
    """A copy of the design table with one piece of text replaced."""
    text = TABLE.read_text()
    assert old in text, old
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new))
    return path


def row_named(plan, name):
    return next(row for row in plan.rows if row.array.name == name)


def test_script_places_every_finger_and_dummy(cell, drawn):
    text, _ = drawn
    placed = re.findall(r"^put (\S+) (\S+) ", text, re.M)
    for device in cell.devices:
        assert sum(name == f"fing_{device.name}" for name, _ in placed) == device.fingers, device.name
    assert sum(name.startswith("dummy_") for name, _ in placed) == sum(array.pattern.count("-") for array in cell.arrays)
    assert sorted(name for name, _ in placed if name.startswith("row_")) == sorted(f"row_{array.name}" for array in cell.arrays)
    for name in {name for name, _ in placed if name.startswith(("fing_", "dummy_"))}:
        assert f"begin {name}\n" in text and f"finish {name}\n" in text
    assert not re.search(r"^\s*drc (check|style)", text, re.M), "DRC belongs to sign-off"


def test_fingers_follow_the_pattern_left_to_right(cell, drawn):
    _, plan = drawn
    for array in cell.arrays:
        row = row_named(plan, array.name)
        xs = [finger.centre for finger in row.fingers]
        assert xs == sorted(xs) and len(set(xs)) == len(xs)
        assert ["-" if finger.dummy else finger.device.name for finger in row.fingers] == \
               ["-" if letter == "-" else array.key[letter] for letter in array.pattern]
        assert row.fingers[0].dummy and row.fingers[-1].dummy


def test_ports_are_labelled_in_the_design_order(cell, drawn):
    text, _ = drawn
    labels = re.findall(r"^port_label (\S+) (\S+) (\d+) ", text, re.M)
    assert sorted((int(number), name) for name, _, number in labels) == list(enumerate(cell.ports, 1))
    assert {layer for _, layer, _ in labels} <= {"m1", "m2"}


def test_common_centroid_rows_have_one_centroid(cell, drawn):
    _, plan = drawn
    for array in cell.arrays:
        if not array.centroid:
            continue
        centres = {}
        for finger in row_named(plan, array.name).fingers:
            if not finger.dummy:
                centres.setdefault(finger.device.name, []).append(finger.centre)
        means = [sum(xs) / len(xs) for xs in centres.values()]
        assert len(means) > 1 and max(means) - min(means) <= 5, array.name


def test_like_fingers_share_drains_and_pairs_share_sources(drawn):
    _, plan = drawn
    tail = row_named(plan, "tail")
    assert len(tail.strips) == 1
    nets = [column.net for column in tail.columns]
    # dummy, then TT TT BB ...: S g D g S with the sources shared
    assert nets[:8] == ["vdd", "vdd", "itail", "vdd", "itail", "vdd", "ibias", "vdd"]


def test_series_run_is_one_strip_through_its_inner_nodes(drawn):
    _, plan = drawn
    ncasc = row_named(plan, "ncasc")
    strip = next(strip for strip in ncasc.strips if any(not f.dummy and f.device.name == "MB5" for f in strip.fingers))
    assert [strip.fingers[0].left] + [finger.right for finger in strip.fingers] == ["vcn", "ncn1", "ncn2", "ncn3", "ncn4", "vss", "vss"]
    assert "ncn1" not in ncasc.tracks  # an inner node stays on its diffusion
    pcasc = row_named(plan, "pcasc")
    strip = next(strip for strip in pcasc.strips if any(not f.dummy and f.device.name == "MB7" for f in strip.fingers))
    assert [strip.fingers[0].left] + [finger.right for finger in strip.fingers] == ["vdd", "vdd", "ncp2", "ncp1", "vcp"]


def test_dummies_are_shorted_to_the_row_supply(drawn):
    _, plan = drawn
    for row in plan.rows:
        assert row.supply == ("vdd" if row.kind == "pmos" else "vss")
        for finger in row.fingers:
            if finger.dummy:
                assert finger.left == finger.right == finger.gate == row.supply
        # a dummy that faces another net gets a strip of its own
        for strip in row.strips:
            for before, after in zip(strip.fingers, strip.fingers[1:]):
                assert before.right == after.left


def test_rows_sharing_a_band_do_not_overlap(drawn):
    _, plan = drawn
    for row in plan.rows:
        for other in plan.rows:
            if other is not row and other.y == row.y:
                assert other.kind == row.kind
                assert other.x >= row.x + row.length + layout.SIDE_GAP or row.x >= other.x + other.length + layout.SIDE_GAP
                assert not set(row.tracks.values()) & set(other.tracks.values())
            elif other is not row:
                assert other.y + other.bottom > row.y + row.top or row.y + row.bottom > other.y + other.top


def test_every_row_is_tapped(drawn):
    text, plan = drawn
    for row in plan.rows:
        body = text.split(f"begin {row.name}\n", 1)[1].split(f"finish {row.name}\n", 1)[0]
        tap = "nsc" if row.kind == "pmos" else "psc"
        assert re.search(rf"^p {tap} ", body, re.M), row.name
    assert re.search(r"^p nwell ", text, re.M)


@pytest.mark.parametrize("old, new, complaint", [
    ('pattern = "-PPWW-"', 'pattern = "PPWW-"', "dummy at each end"),
    ('pattern = "-21D-R-"', 'pattern = "-2D1-R-"', "share no source or drain"),
    ('pattern = "-21D-R-"', 'pattern = "-21DR--"', "unlike width"),
    ('model = "pfet_01v8_lvt"\nw = 5', 'model = "pfet_g5v0d10v5"\nw = 5', "no layout for the model"),
    ('ports = ["vdd", "vss", "ibias"', 'ports = ["vdd", "vss", "vnone", "ibias"', "connects to no device"),
    ('w = 5\nl = 8', 'w = 5\nl = 0.35', "unit pr: L = 0.35 um is below"),
    ('w = 5\nl = 8', 'w = 5\nl = 0.513', "unit pr: L = 0.513 um is not on the 5 nm grid"),
])
def test_a_bad_table_is_refused(tmp_path, old, new, complaint):
    with pytest.raises(design.DesignError, match=complaint):
        layout.script_for(design.load(changed(tmp_path, old, new)))


@pytest.mark.parametrize("size", ["w = 0.42\nl = 2", "w = 5\nl = 0.52"])
def test_smallest_unit_is_drawn(tmp_path, size):
    print(f"drawing MSR with {size.replace(chr(10), ', ')}")
    text, plan = layout.script_for(design.load(changed(tmp_path, "w = 5\nl = 8", size)))
    row = row_named(plan, "pcasc")
    assert any(not finger.dummy and finger.device.name == "MSR" for finger in row.fingers)
    assert "begin fing_MSR\n" in text


@pytest.mark.parametrize("size, complaint", [
    ("w = 0.41\nl = 2", "unit pr: W = 0.41 um is below the layout's 0.42 um"),
    ("w = 5\nl = 0.515", "unit pr: L = 0.515 um is below the layout's 0.52 um"),
])
def test_unit_just_under_the_limit_is_refused(tmp_path, size, complaint):
    print(f"drawing MSR with {size.replace(chr(10), ', ')}")
    with pytest.raises(design.DesignError) as refused:
        layout.script_for(design.load(changed(tmp_path, "w = 5\nl = 8", size)))
    assert str(refused.value) == complaint


def earlier_layout(folder):
    """A stand-in for the last good layout in the folder, to compare after a failed run."""
    folder.mkdir(parents=True)
    (folder / "ota_mirrors.gds").write_bytes(b"earlier gds")
    (folder / "row_tail.mag").write_text("earlier cell\n")
    return contents(folder)


def contents(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


def test_layout_without_pdk_root_keeps_the_last_layout(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "layout"
    before = earlier_layout(folder)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("running trisub layout with PDK_ROOT unset")
    status = cli.main(["layout", "--out", str(folder)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert printed.err.splitlines() == [f"error: PDK_ROOT is not set, so Magic's rc file {layout.MAGICRC} cannot be found"]
    assert "Traceback" not in printed.out + printed.err
    assert contents(folder) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["layout"]


def test_layout_without_magic_keeps_the_last_layout(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "layout"
    before = earlier_layout(folder)
    monkeypatch.setattr(layout.shutil, "which", lambda name: None)
    print("running trisub layout with no Magic on PATH")
    assert cli.main(["layout", "--out", str(folder)]) == 1
    assert capsys.readouterr().err.splitlines() == ["error: Magic is not on PATH"]
    assert contents(folder) == before


def test_a_failed_magic_run_keeps_the_last_layout(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "layout"
    before = earlier_layout(folder)

    def fail(script, fresh):
        (fresh / "row_tail.mag").write_text("half-written cell\n")
        raise layout.LayoutError(f"Magic failed (exit 1): stand-in; see {fresh / 'magic.log'}")

    monkeypatch.setattr(layout, "run_magic", fail)
    print("running trisub layout with a stand-in Magic that fails")
    assert cli.main(["layout", "--out", str(folder)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"error: Magic failed (exit 1): stand-in; see {tmp_path / 'layout.new' / 'magic.log'}"]
    assert contents(folder) == before


def test_main_fails_when_magic_leaves_no_gds(tmp_path, monkeypatch):
    folder = tmp_path / "layout"
    before = earlier_layout(folder)
    monkeypatch.setattr(layout, "tools", lambda: ("magic", Path("sky130A.magicrc")))
    monkeypatch.setattr(layout, "run_magic", lambda script, fresh: "LAYOUT DONE\n")
    print("running trisub layout with a stand-in Magic that writes no GDS")
    with pytest.raises(layout.LayoutError, match="Magic wrote no .*layout.new/ota_mirrors.gds"):
        layout.main(["--out", str(folder)])
    assert contents(folder) == before


def one_error(printed):
    """The error line of a command, once it has checked that there is exactly one and no traceback."""
    errors = printed.err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("error: "), printed.err
    assert "Traceback" not in printed.out + printed.err
    return errors[0]


def test_command_refuses_a_truncated_table_in_one_line(tmp_path, capsys):
    text = TABLE.read_text()
    table = tmp_path / "table.toml"
    table.write_text(text[:text.index('name = "MB5T1"\nunit = "nu"\n') + 27])
    print("running trisub layout on a table that stops inside MB5T1")
    assert cli.main(["layout", "--design", str(table), "--out", str(tmp_path / "layout")]) == 1
    assert one_error(capsys.readouterr()) == f"error: {table}: MB5T1 has no fingers"


@pytest.mark.parametrize("old, new, complaint", [
    ('unit = "nc"\nfingers = 8', 'unit = "nx"\nfingers = 8', "MB3C: unit nx is not defined"),
    ('model = "nfet_01v8_lvt"\nw = 1\nl = 8', 'model = "nokit"\nw = 1\nl = 8', "unit nu: no layout for the model nokit"),
    ('pattern = "-PPWW-"', 'pattern = "-PPWW"', "row nfeeds: the pattern -PPWW needs a dummy at each end"),
])
def test_command_refuses_a_bad_table_in_one_line(tmp_path, monkeypatch, capsys, old, new, complaint):
    monkeypatch.setattr(layout, "run_magic", lambda *args: pytest.fail("Magic was run"))
    folder = tmp_path / "layout"
    before = earlier_layout(folder)
    status = cli.main(["layout", "--design", str(changed(tmp_path, old, new)), "--out", str(folder)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert complaint in one_error(printed)
    assert contents(folder) == before


@pytest.mark.skipif(not HAVE_MAGIC, reason="needs Magic and the sky130A kit in PDK_ROOT")
def test_a_magic_error_fails_the_run(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text(layout.PROLOGUE.format(design="test") + "begin c\np nosuchlayer 0 0 10 10\nfinish c\n"
                      + layout.EPILOGUE.format(gds="c.gds", top="c"))
    with pytest.raises(layout.LayoutError, match="nosuchlayer"):
        layout.run_magic(script, tmp_path)


@pytest.mark.skipif(not HAVE_MAGIC, reason="needs Magic and the sky130A kit in PDK_ROOT")
def test_magic_draws_a_gds_that_the_layout_check_passes(tmp_path, capsys):
    folder = tmp_path / "layout"
    earlier_layout(folder)
    (folder / "row_gone.mag").write_text("a row that the table no longer has\n")
    print(f"running Magic into {folder} over an earlier layout")
    assert layout.main(["--out", str(folder)]) == 0
    gds = folder / "ota_mirrors.gds"
    assert gds.is_file() and gds.read_bytes() != b"earlier gds"
    assert (folder / "ota_mirrors.mag").is_file() and (folder / "row_sinks.mag").is_file()
    assert (folder / "row_tail.mag").read_text() != "earlier cell\n"
    assert not (folder / "row_gone.mag").exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["layout"]
    report = checklayout.Report()
    checklayout.check(gds, TABLE, report)
    assert report.results and report.failed == 0, capsys.readouterr().out
