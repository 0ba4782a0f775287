"""gm/ID table tests"""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
import types
import zipfile
from pathlib import Path

import numpy
import pytest

from trisub import cli, spice
from trisub.gmid import build, check, grid, raw, report, table
from trisub.gmid.grid import TableError

SLICE = Path(__file__).parent / "cases" / "tables"
SLICE_TABLE = SLICE / "nfet_01v8_lvt_tt27.npz"
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
MIRROR_NETLIST = build.ROOT / "build" / "netlist" / "ota_mirrors.spice"


@pytest.fixture(scope="module")
def built():
    """The whole set of tables, which make tables writes before the tests."""
    missing = [table.path_of(device, corner.process, corner.temp) for device in grid.DEVICES for corner in grid.CORNERS]
    missing = [path for path in missing if not path.is_file()]
    assert not missing, f"{len(missing)} tables are missing, the first {missing[0]}: run make tables"
    return grid.TABLES


def rewritten(tmp_path, **changes):
    """A copy of the slice with some of its fields replaced."""
    with numpy.load(SLICE_TABLE, allow_pickle=False) as stored:
        fields = {name: stored[name] for name in stored.files}
    fields.update(changes)
    folder = tmp_path / "tables"
    folder.mkdir(exist_ok=True)
    path = folder / SLICE_TABLE.name
    numpy.savez_compressed(path, **fields)
    return path


# ---------------------------------------------------------------- the slice and its reading


def test_slice_reads_with_its_axes():
    print(f"reading {SLICE_TABLE.name}")
    loaded = table.Table(SLICE_TABLE)
    assert loaded.device.name == "nfet_01v8_lvt" and loaded.process == "tt" and loaded.temp == 27
    assert list(loaded.axes["l"]) == [1, 8] and list(loaded.axes["w"]) == [1]
    assert loaded.data.shape == (len(grid.QUANTITIES), 1, 2, 2, len(loaded.axes["vds"]), len(loaded.axes["vgs"]))
    assert "ngbehavior=hsa" in loaded.meta["spiceinit"] and loaded.meta["ngspice"].startswith("ngspice-")


def test_slice_command_is_recorded():
    print("the slice's folder names the command that made it")
    assert "trisub tables --slice" in (SLICE / "README").read_text()


def test_missing_table_fails(tmp_path):
    print("a missing table")
    with pytest.raises(TableError, match="no table .*run trisub tables"):
        table.Table(tmp_path / "absent.npz")
    with pytest.raises(TableError, match="no table"):
        table.lookup("nfet_01v8_lvt", "tt", 27, 1, 1, 0.6, vgs=0.3, folder=tmp_path)


def test_truncated_table_fails(tmp_path):
    print("a table cut to half its length")
    path = tmp_path / SLICE_TABLE.name
    data = SLICE_TABLE.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="cannot be read"):
        table.Table(path)


def test_garbled_table_fails(tmp_path):
    print("a table of random bytes")
    path = tmp_path / SLICE_TABLE.name
    path.write_bytes(numpy.random.default_rng(6).bytes(4096))
    with pytest.raises(TableError, match="cannot be read"):
        table.Table(path)


def test_axes_that_do_not_fit_the_data_fail(tmp_path):
    print("a V_GS axis one point short of the data")
    with numpy.load(SLICE_TABLE) as stored:
        shorter = stored["vgs"][:-1]
    with pytest.raises(TableError, match="shape"):
        table.Table(rewritten(tmp_path, vgs=shorter))


def test_falling_axis_fails(tmp_path):
    print("an L axis in falling order")
    with pytest.raises(TableError, match="l axis is not a rising"):
        table.Table(rewritten(tmp_path, l=numpy.array([8.0, 1.0])))


def test_missing_field_fails(tmp_path):
    print("a table without its vds axis")
    with numpy.load(SLICE_TABLE) as stored:
        fields = {name: stored[name] for name in stored.files if name != "vds"}
    path = tmp_path / SLICE_TABLE.name
    numpy.savez_compressed(path, **fields)
    with pytest.raises(TableError, match="lacks vds"):
        table.Table(path)


def test_device_nokit_fails(tmp_path):
    print("a table of the device nokit, and a lookup of it")
    with pytest.raises(TableError, match="no tables for the device nokit"):
        table.Table(rewritten(tmp_path, device="nokit"))
    with pytest.raises(TableError, match="no tables for the device nokit"):
        table.lookup("nokit", "tt", 27, 1, 1, 0.6, vgs=0.3)


def test_table_without_hsa_fails(tmp_path):
    print("a table built without ngbehavior=hsa")
    with pytest.raises(TableError, match="without ngbehavior=hsa"):
        table.Table(rewritten(tmp_path, spiceinit="set num_threads=1\n"))


def test_unknown_corner_fails():
    print("a lookup at a corner that has no tables")
    with pytest.raises(TableError, match="no tables at tt 85 C"):
        table.lookup("nfet_01v8_lvt", "tt", 85, 1, 1, 0.6, vgs=0.3)


def test_command_fails_on_an_unknown_corner(capsys):
    print("trisub tables --corner nokit27")
    assert cli.main(["tables", "--corner", "nokit27", "--out", "/nonexistent"]) == 1
    output = capsys.readouterr()
    assert [line for line in (output.out + output.err).splitlines() if line.startswith("error:")] == \
        ["error: no corner nokit27 (corners: tt27, ss85, ffm40, sf27, fs27, ssm40, ff85)"]


# ---------------------------------------------------------------- limits on the slice


@pytest.fixture(scope="module")
def sliced():
    return table.Table(SLICE_TABLE)


def test_vds_past_the_sweep_fails(sliced):
    top = sliced.axes["vds"][-1]
    print(f"V_DS at the top of the sweep ({top:g} V) and just past it")
    sliced.curve(1, 1, top)
    with pytest.raises(TableError, match="V_DS 1.201 V is outside"):
        sliced.curve(1, 1, top + 0.001)
    with pytest.raises(TableError, match="V_DS 0.019 V is outside"):
        sliced.curve(1, 1, sliced.axes["vds"][0] - 0.001)


def test_vsb_past_the_sweep_fails(sliced):
    print("V_SB at 0.3 V and just past it")
    sliced.curve(1, 1, 0.6, 0.3)
    with pytest.raises(TableError, match="V_SB 0.301 V is outside"):
        sliced.curve(1, 1, 0.6, 0.301)


def test_width_must_be_a_table_width(sliced):
    print("W 1 um is in the slice, 1.01 um is not")
    sliced.curve(1, 1, 0.6)
    with pytest.raises(TableError, match="W 1.01 um is not a table width"):
        sliced.curve(1, 1.01, 0.6)


def test_length_between_table_values_is_flagged(sliced):
    print("L at 1 and 8 um is read, L at 4 um is interpolated and flagged")
    assert not sliced.curve(1, 1, 0.6).interpolated_l
    assert not sliced.curve(8, 1, 0.6).interpolated_l
    middle = sliced.curve(4, 1, 0.6)
    assert middle.interpolated_l and middle.at_vgs(0.3).interpolated_l
    low, high = sliced.curve(1, 1, 0.6).at_vgs(0.3)["id"], sliced.curve(8, 1, 0.6).at_vgs(0.3)["id"]
    assert min(low, high) < middle.at_vgs(0.3)["id"] < max(low, high)
    with pytest.raises(TableError, match="under the least L"):
        sliced.curve(0.999, 1, 0.6)
    with pytest.raises(TableError, match="above the greatest L"):
        sliced.curve(8.01, 1, 0.6)


def test_gm_id_above_the_maximum_fails(sliced):
    curve = sliced.curve(8, 1, 0.6)
    peak, _ = curve.maximum()
    print(f"gm/ID just under and just over the maximum {peak:.3f} S/A")
    point = curve.at_gm_id(peak - 0.01)
    assert point.gm_id == pytest.approx(peak - 0.01, rel=1e-6)
    with pytest.raises(TableError, match="above the curve's weak-inversion maximum"):
        curve.at_gm_id(peak + 0.01)
    for bad in (0, -5, float("nan")):
        with pytest.raises(TableError, match="positive number"):
            curve.at_gm_id(bad)


def test_gm_id_under_the_least_fails(sliced):
    curve = sliced.curve(8, 1, 0.6)
    least = numpy.nanmin(curve.physical())
    print(f"gm/ID just over and under the least {least:.3f} S/A at the top of V_GS")
    curve.at_gm_id(least * 1.001)
    with pytest.raises(TableError, match="under the least"):
        curve.at_gm_id(least * 0.999)


def test_lookup_by_gm_id_and_by_vgs_agree(sliced):
    print("a point found by gm/ID, looked up again by its V_GS")
    curve = sliced.curve(8, 1, 0.6, 0.3)
    point = curve.at_gm_id(20)
    again = curve.at_vgs(point.vgs)
    assert again["id"] == pytest.approx(point["id"], rel=1e-9)
    assert point.id_w == pytest.approx(point["id"] / 1)


def test_one_of_gm_id_and_vgs():
    print("a lookup needs exactly one of gm/ID and V_GS")
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("nfet_01v8_lvt", "tt", 27, 1, 1, 0.6, folder=SLICE)
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("nfet_01v8_lvt", "tt", 27, 1, 1, 0.6, gm_id=20, vgs=0.3, folder=SLICE)


# ---------------------------------------------------------------- greatest and least in both orders


def stand_in_curve(ratios, thermal=0.025):
    """A curve with the given gm/ID at rising V_GS, I_D growing tenfold a step."""
    vgs = numpy.arange(len(ratios)) * 0.01
    current = 10.0 ** numpy.arange(len(ratios)) * 1e-12
    values = {quantity: numpy.ones(len(ratios)) for quantity in grid.QUANTITIES}
    values["id"], values["gm"] = current, current * numpy.array(ratios, float)
    stand_in = types.SimpleNamespace(thermal_voltage=thermal, label="stand-in")
    return table.Curve(stand_in, vgs, values, 1.0, False)


def test_maximum_at_the_first_point():
    print("gm/ID falling from the first point")
    curve = stand_in_curve([30, 25, 20, 15])
    assert curve.maximum() == (pytest.approx(30), 0)
    assert curve.slope_factor() == pytest.approx(1 / (0.025 * 30))
    assert curve.at_gm_id(22).vgs == pytest.approx(0.014, abs=2e-3)


def test_maximum_at_the_last_point():
    print("gm/ID rising to the last point")
    curve = stand_in_curve([15, 20, 25, 30])
    assert curve.maximum() == (pytest.approx(30), 3)
    assert curve.slope_factor() == pytest.approx(1 / (0.025 * 30))
    assert curve.at_gm_id(curve.maximum()[0]).vgs == pytest.approx(0.03)
    for target in (29.99, 22):
        with pytest.raises(TableError, match="under the least"):
            curve.at_gm_id(target)


def test_rise_over_the_lowest_50_mv_is_flagged_just_past_two_percent():
    print("gm/ID at the lowest V_GS 2.1 % and 1.9 % above its value 50 mV higher, and the reverse")
    for first, flagged in ((30.63, True), (30.57, False)):
        assert report.rising(stand_in_curve([first, 30.4, 30.3, 30.2, 30.1, 30.0, 29])) is flagged
    assert not report.rising(stand_in_curve([30.0, 30.1, 30.2, 30.3, 30.4, 30.63, 29]))


def test_unphysical_points_are_refused_and_left_out():
    thermal = 0.025
    print(f"gm/ID just over 1/U_T ({1 / thermal:g} S/A) is refused, just under it is read")
    curve = stand_in_curve([40.04, 39.96, 30, 20], thermal)
    assert curve.maximum() == (pytest.approx(39.96), 1)
    assert curve.at_vgs(0.01).gm_id == pytest.approx(39.96)
    with pytest.raises(TableError, match="not physical"):
        curve.at_vgs(0.0)
    with pytest.raises(TableError, match="cannot be read"):
        curve.slope_factor()


def test_unphysical_points_are_counted(tmp_path):
    with numpy.load(SLICE_TABLE) as stored:
        data = stored["data"].copy()
    thermal = spice.thermal_voltage(27)
    current = data[0, 0, 0, 0, -1, 10]
    data[1, 0, 0, 0, -1, 10] = current / thermal * 1.001
    data[1, 0, 0, 0, -1, 11] = data[0, 0, 0, 0, -1, 11] / thermal * 0.999
    print("one point just over 1/U_T and one just under it")
    count, total = table.Table(rewritten(tmp_path, data=data)).count_unphysical()
    assert count == 1 and total == data[0].size


def test_sweeps_join_in_either_order():
    fine = (numpy.array([0.01, 0.02]), numpy.full((2, 2, 3), 1.0))
    coarse = (numpy.array([0.25, 0.3]), numpy.full((2, 2, 3), 2.0))
    print("fine then coarse, and coarse then fine")
    for parts in ([fine, coarse], [coarse, fine]):
        axis, data = build.merge(parts, -2, "V_DS")
        assert list(axis) == [0.01, 0.02, 0.25, 0.3]
        assert list(data[0, :, 0]) == [1, 1, 2, 2]
    with pytest.raises(TableError, match="overlap"):
        build.merge([fine, fine], -2, "V_DS")


# ---------------------------------------------------------------- raw files


def test_raw_reader_refuses_bad_files(tmp_path):
    good = b"Title: t\nNo. Variables: 2\nNo. Points: 2\nFlags: real\nVariables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n"
    body = numpy.array([0.0, 0.1, 0.01, 0.1], "<f8").tobytes()
    path = tmp_path / "sweep.raw"
    path.write_bytes(good + body)
    vectors, _ = raw.read(path)
    print(f"a good raw file reads {sorted(vectors)}")
    assert list(vectors["v(d)"]) == [0.1, 0.1]
    cases = {
        "short": (good + body[:-8], "bytes of data"),
        "text": (b"Title: t\nValues:\n", "not a binary raw"),
        "count": (good.replace(b"No. Variables: 2", b"No. Variables: 3") + body, "counts 3"),
        "complex": (good.replace(b"Flags: real", b"Flags: complex") + body, "only real"),
        "points": (good.replace(b"No. Points: 2\n", b"") + body, "no variable or point count"),
    }
    for name, (data, message) in cases.items():
        print(f"a raw file that is {name}")
        path.write_bytes(data)
        with pytest.raises(raw.RawError, match=message):
            raw.read(path)
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


# ---------------------------------------------------------------- the table's sizes and form


def bins(device):
    """(wmin, wmax, lmin, lmax) in um of every bin of a device in the combined library's model file."""
    text = (spice.pdk_root() / MODELS).read_text()
    start = text.index(f".subckt  sky130_fd_pr__{device} ")
    body = text[start:text.index(f".ends sky130_fd_pr__{device}", start)]
    found = set()
    for match in re.finditer(r"lmin = (\S+) lmax = (\S+) wmin = (\S+)\s*\n\+ wmax = (\S+)", body):
        lmin, lmax, wmin, wmax = (float(value) * 1e6 for value in match.groups())
        found.add((round(wmin, 4), round(wmax, 4), round(lmin, 4), round(lmax, 4)))
    assert found, f"no bins of {device} in the model file"
    return found


@pytest.mark.parametrize("name", grid.DEVICES)
def test_widths_sit_at_bin_edges_and_lengths_inside_the_bins(name):
    device = grid.DEVICES[name]
    found = bins(name)
    print(f"{name}: {len(found)} bins")
    edges = {wmin for wmin, _, _, _ in found}
    for width in device.widths:
        assert round(width, 4) in edges, f"W {width} is no bin edge of {name}"
        for length in device.lengths:
            assert any(wmin <= width < wmax and lmin <= length < lmax for wmin, wmax, lmin, lmax in found), (width, length)


def test_lvt_lengths_are_pfet_bin_edges():
    edges = {lmin for _, _, lmin, _ in bins("pfet_01v8_lvt")} | {lmax for _, _, _, lmax in bins("pfet_01v8_lvt")}
    print(f"pfet_01v8_lvt length edges {sorted(edges)}")
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        for length in grid.DEVICES[name].lengths:
            assert any(abs(length - edge) < 0.21 * (length >= 20) + 1e-6 for edge in edges), (name, length)


def evaluated(line):
    """Parameter name to value of an instance line, with the kit symbol's expressions worked out."""
    parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
    scope = {"W": float(parameters["W"]), "nf": float(parameters["nf"]), "int": int}
    return {name: float(eval(value.strip("'"), {}, scope)) for name, value in parameters.items()}


def test_table_finger_is_written_as_the_schematic_writes():
    assert MIRROR_NETLIST.is_file(), f"{MIRROR_NETLIST} is missing: run make netlist"
    text = MIRROR_NETLIST.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("XMB1 "))
    print(f"comparing with {line[:60]} ...")
    schematic = evaluated(line)
    schematic.update(mult=1, m=1)
    ours = evaluated(build.instance("n_0_0_0", grid.DEVICES["pfet_01v8_lvt"], schematic["W"], schematic["L"], "d", "g", "0"))
    assert ours == pytest.approx(schematic)


# ---------------------------------------------------------------- the whole set against fresh runs


def test_lengths_at_the_limits(built):
    print("L just under and at the least L of each device")
    for name, least in (("nfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 0.35), ("nfet_03v3_nvt", 0.5)):
        loaded = table.load(name, "tt", 27)
        loaded.curve(least, 1, 0.6)
        with pytest.raises(TableError, match=f"L {least - 0.01:g} um is under the least L"):
            loaded.curve(least - 0.01, 1, 0.6)


def test_pmos_has_no_bulk_axis(built):
    print("pfet_01v8_lvt at V_SB 0 and 0.1 V")
    loaded = table.load("pfet_01v8_lvt", "tt", 27)
    loaded.curve(1, 1, 0.6, 0)
    with pytest.raises(TableError, match="V_SB 0.1 V is outside"):
        loaded.curve(1, 1, 0.6, 0.1)


def test_vds_past_the_whole_sweep_fails(built):
    loaded = table.load("nfet_01v8_lvt", "ss", 85)
    top = loaded.axes["vds"][-1]
    print(f"V_DS {top:g} V and just past it")
    loaded.curve(8, 1, top)
    with pytest.raises(TableError, match="outside"):
        loaded.curve(8, 1, top + 0.005)


@pytest.fixture(scope="module")
def fresh(built, tmp_path_factory):
    points = list(check.POINTS) + [check.FINGER_FORM] + list(check.INTERPOLATED)
    print(f"simulating {len(points)} fresh operating points")
    return dict(zip(points, check.compare(points, check.simulate(points, tmp_path_factory.mktemp("fresh")))))


@pytest.mark.parametrize("point", check.POINTS, ids=lambda point: point.label.replace(" ", "_"))
def test_lookup_against_a_fresh_operating_point(fresh, point):
    row = fresh[point]
    print(f"{point.label}: " + ", ".join(f"{name} {value:+.3f} %" for name, value in row["errors"].items()))
    for quantity, limit in check.TOLERANCES.items():
        assert abs(row["errors"][quantity]) <= limit, quantity


# Interpolated lengths that miss the tolerances, kept as listed misses
INTERPOLATION_MISSES = {
    check.INTERPOLATED[0]: "nfet_01v8_lvt at L = 3 um lies between the model bins that start at 2 and 4 um, "
                           "and log-L interpolation gives id 2.4 % and gm 2.0 % low at tt27",
}


@pytest.mark.parametrize("point", [
    pytest.param(point, marks=pytest.mark.xfail(reason=INTERPOLATION_MISSES[point], strict=True)) if point in INTERPOLATION_MISSES else point
    for point in check.INTERPOLATED], ids=lambda point: point.label.replace(" ", "_"))
def test_interpolated_length_against_a_fresh_operating_point(fresh, point):
    row = fresh[point]
    assert row["table"].interpolated_l
    print(f"{point.label}: " + ", ".join(f"{name} {value:+.3f} %" for name, value in row["errors"].items()))
    for quantity, limit in check.TOLERANCES.items():
        assert abs(row["errors"][quantity]) <= limit, quantity


def test_points_lie_off_the_grid(built):
    print("every fresh point lies between grid values of V_GS, V_DS and, for the NMOS, V_SB")
    for point in check.POINTS:
        loaded = table.load(point.device, point.process, point.temp)
        for axis, value in (("vgs", point.vgs), ("vds", point.vds)) + ((("vsb", point.vsb),) if loaded.kind == "nmos" else ()):
            assert numpy.abs(loaded.axes[axis] - value).min() > 1e-4, (point.label, axis)
    devices = {point.device for point in check.POINTS}
    assert devices == set(grid.DEVICES)
    for name in devices:
        assert len({(point.process, point.temp) for point in check.POINTS if point.device == name}) >= 2, name


def test_single_finger_against_the_schematic_form(fresh, built, tmp_path):
    point = check.FINGER_FORM
    row = fresh[point]
    print(f"{point.label}: table finger times {point.fingers} against W = 1, nf = 1, m = {point.fingers}: "
          + ", ".join(f"{name} {value:+.4f} %" for name, value in row["errors"].items()))
    for quantity in check.TOLERANCES:
        assert abs(row["errors"][quantity]) <= 0.1, quantity

    # The same width written with nf takes another bin at this corner, which the comparison must see
    deck = check.deck([point]).replace("W=1 nf=1", f"W={point.fingers} nf={point.fingers}").replace(
        f"mult={point.fingers} m={point.fingers}", "mult=1 m=1")
    text = spice.run(deck, tmp_path / "nf", "nf")
    written = float(re.search(r"\[id\] = (\S+)", text).group(1))
    ratio = written / (point.fingers * row["table"]["id"])
    print(f"the nf form carries {ratio:.4f} times the table's fingers")
    assert abs(ratio - 1) > 0.02


def test_slope_factor_against_a_second_route(built, tmp_path):
    route, tabled = check.second_route(tmp_path)
    print(f"n from two points of I_D {route:.4f}, from the table's gm/ID maximum {tabled:.4f}")
    assert tabled == pytest.approx(route, rel=0.01)


def test_slice_matches_a_fresh_build(tmp_path):
    print("building the slice afresh and comparing it with the committed one")
    build.build([grid.corner("tt", 27)], [build.SLICE_DEVICE], tmp_path, 1, build.SLICE_SWEEP)
    with numpy.load(tmp_path / SLICE_TABLE.name) as fresh, numpy.load(SLICE_TABLE) as committed:
        assert sorted(fresh.files) == sorted(committed.files)
        for name in committed.files:
            if committed[name].dtype.kind == "f":
                assert numpy.allclose(fresh[name], committed[name], rtol=1e-6, atol=0), name
            else:
                assert numpy.array_equal(fresh[name], committed[name]), name


# ---------------------------------------------------------------- failed and interrupted builds

SENTINEL = b"table of an earlier build, which a failed build must leave in place\n"


def sentinel_folder(tmp_path):
    """A table folder that holds one stand-in table of tt27."""
    out = tmp_path / "tables"
    out.mkdir()
    (out / SLICE_TABLE.name).write_bytes(SENTINEL)
    return out


def left_over(out):
    """Everything in the table folder that a failed build must not leave: staging folders, tables and raw files."""
    return sorted(str(path.relative_to(out)) for path in out.rglob("*")
                  if path.name.startswith(".staging") or path.suffix == ".raw" or (path.suffix == ".npz" and path.parent != out))


def test_build_without_ngspice_replaces_nothing(tmp_path, monkeypatch, capsys):
    out = sentinel_folder(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print("trisub tables --corner tt27 with no ngspice on PATH")
    status = cli.main(["tables", "--corner", "tt27", "--out", str(out)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert [line for line in (printed.out + printed.err).splitlines() if "error" in line.lower()] == \
        ["error: ngspice is not on PATH, so the tables cannot be built"]
    assert "Traceback" not in printed.err
    assert sorted(path.name for path in out.iterdir()) == [SLICE_TABLE.name]
    assert (out / SLICE_TABLE.name).read_bytes() == SENTINEL


def test_worker_count_under_one_is_refused(tmp_path, monkeypatch, capsys):
    out = sentinel_folder(tmp_path)
    print("trisub tables --jobs 0, and TRISUB_JOBS=0 without --jobs")
    with pytest.raises(SystemExit) as done:
        cli.main(["tables", "--jobs", "0", "--corner", "tt27", "--out", str(out)])
    assert done.value.code == 2 and "--jobs must be at least 1" in capsys.readouterr().err
    monkeypatch.setenv("TRISUB_JOBS", "0")
    assert cli.main(["tables", "--corner", "tt27", "--out", str(out)]) == 1
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert [line for line in printed.err.splitlines() if line.startswith("error:")] == \
        ["error: TRISUB_JOBS must be a whole number of at least 1, not '0'"]
    assert sorted(path.name for path in out.iterdir()) == [SLICE_TABLE.name]


def test_failed_corner_replaces_no_table(tmp_path, monkeypatch):
    out = sentinel_folder(tmp_path)
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    monkeypatch.setenv("REAL_NGSPICE", real)
    monkeypatch.setenv("PATH", f"{SLICE / 'failing_ss85'}{os.pathsep}{os.environ['PATH']}")
    print("the slice at tt27, which succeeds, then at ss85, which the stand-in ngspice fails")
    with pytest.raises(spice.SpiceError, match="stand-in failure of the ss85 deck"):
        build.build([grid.corner("tt", 27), grid.corner("ss", 85)], [build.SLICE_DEVICE], out, 1, build.SLICE_SWEEP)
    assert (out / "runs" / "tt27" / "tables.out").is_file(), "the tt27 corner did not run"
    assert (out / SLICE_TABLE.name).read_bytes() == SENTINEL
    assert sorted(path.name for path in out.glob("*.npz")) == [SLICE_TABLE.name]
    assert not left_over(out)


def ngspice_children(parent):
    """The ngspice processes that the given process started, as ps lists them."""
    listed = subprocess.run(["ps", "-o", "pid=,comm=", "--ppid", str(parent)], capture_output=True, text=True)
    return [int(pid) for pid, name in (line.split() for line in listed.stdout.splitlines()) if name == "ngspice"]


def running(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except OSError:
        return False


@pytest.mark.parametrize("target", ["command", "process group"])
def test_interrupted_build_replaces_nothing(target, tmp_path):
    out = sentinel_folder(tmp_path)
    command = [sys.executable, "-m", "trisub.cli", "tables", "--corner", "tt27", "--out", str(out)]
    print(f"running trisub tables --corner tt27 and sending SIGINT to the {target} once ngspice has started")
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    try:
        # Wait for the progress line, then for the ngspice process itself, by a count of polls
        for line in process.stdout:
            print(line, end="")
            if "tt27 started" in line:
                break
        else:
            pytest.fail(f"trisub tables ended before tt27 started: {process.stderr.read()}")
        runs = []
        for _ in range(400):
            runs = ngspice_children(process.pid)
            if runs:
                break
            time.sleep(0.05)
        assert runs, "ngspice did not start after 400 polls"
        print(f"ngspice {runs} started, sending SIGINT")
        if target == "command":
            process.send_signal(signal.SIGINT)
        else:
            os.killpg(process.pid, signal.SIGINT)

        # Give up on a hung command rather than let the suite hang, which fails the test
        rest, errors = process.communicate(timeout=120)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    print(rest + errors)
    assert process.returncode == 130
    assert [line for line in (rest + errors).splitlines() if "error" in line.lower()] == \
        [f"error: interrupted, so no table in {out} was replaced"]
    assert "Traceback" not in errors
    assert not [pid for pid in runs if running(pid)], "ngspice still runs after the command ended"
    assert (out / SLICE_TABLE.name).read_bytes() == SENTINEL
    assert sorted(path.name for path in out.glob("*.npz")) == [SLICE_TABLE.name]
    assert not left_over(out)
