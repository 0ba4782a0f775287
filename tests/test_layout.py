"""Layout generator tests"""

import os
import re
import shutil
from pathlib import Path

import pytest

from trisub import checklayout, design, layout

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
    ('w = 5\nl = 2', 'w = 5\nl = 0.35', "L from"),
])
def test_a_bad_table_is_refused(tmp_path, old, new, complaint):
    with pytest.raises(design.DesignError, match=complaint):
        layout.script_for(design.load(changed(tmp_path, old, new)))


def test_main_refuses_a_bad_table_before_running_magic(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "run_magic", lambda *args: pytest.fail("Magic was run"))
    with pytest.raises(design.DesignError):
        layout.main(["--design", str(changed(tmp_path, 'pattern = "-PPWW-"', 'pattern = "-PPWW"')), "--out", str(tmp_path / "out")])


def test_main_fails_without_magic(tmp_path, monkeypatch):
    monkeypatch.setattr(layout.shutil, "which", lambda name: None)
    with pytest.raises(layout.LayoutError, match="Magic is not on PATH"):
        layout.main(["--out", str(tmp_path)])


def test_main_fails_when_magic_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "run_magic", lambda script, folder: "LAYOUT DONE\n")
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.main(["--out", str(tmp_path)])


@pytest.mark.skipif(not HAVE_MAGIC, reason="needs Magic and the sky130A kit in PDK_ROOT")
def test_a_magic_error_fails_the_run(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text(layout.PROLOGUE.format(design="test") + "begin c\np nosuchlayer 0 0 10 10\nfinish c\n"
                      + layout.EPILOGUE.format(gds="c.gds", top="c", drc=""))
    with pytest.raises(layout.LayoutError, match="nosuchlayer"):
        layout.run_magic(script, tmp_path)


@pytest.mark.skipif(not HAVE_MAGIC, reason="needs Magic and the sky130A kit in PDK_ROOT")
def test_magic_draws_a_clean_gds_that_the_layout_check_passes(tmp_path, capsys):
    assert layout.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "Magic DRC found 0 errors" in printed
    gds = tmp_path / "ota_mirrors.gds"
    assert gds.is_file() and (tmp_path / "ota_mirrors.mag").is_file() and (tmp_path / "row_sinks.mag").is_file()
    report = checklayout.Report()
    checklayout.check(gds, TABLE, report)
    assert report.results and report.failed == 0, capsys.readouterr().out
