"""Bad input tests"""

import re
import shutil
from pathlib import Path

import pytest

from trisub import cli, netlist, spice
from trisub.sizing import linear_deck, passives

POINT = Path(__file__).parent / "cases" / "prediction" / "design_point.toml"


def refused(argv, capsys, message):
    """Run one command and check that it ends with status 1 and exactly one error line that holds the message."""
    print(f"running trisub {' '.join(argv)}")
    status = cli.main(argv)
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    errors = [line for line in printed.err.splitlines() if line.startswith("error:")]
    assert status == 1
    assert len(errors) == 1, errors
    assert re.search(message, errors[0]), errors[0]
    assert "Traceback" not in printed.out + printed.err
    return errors[0]


def empty_path(tmp_path):
    """A PATH that holds no tool at all."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    return str(folder)


# Missing ngspice
def test_spice_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", empty_path(tmp_path))
    print("running a deck with no ngspice on PATH")
    with pytest.raises(spice.SpiceError, match="ngspice is not installed or not on PATH"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_passives_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", empty_path(tmp_path))
    print("characterising the passives with no ngspice on PATH")
    with pytest.raises(spice.SpiceError, match="ngspice is not installed or not on PATH"):
        passives.characterise(tmp_path / "passives", workers=1)


def test_compensation_check_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", empty_path(tmp_path))
    monkeypatch.setattr(linear_deck, "FOLDER", tmp_path / "linear")
    refused(["compensation", "--check", str(POINT)], capsys, "error: ngspice is not installed or not on PATH")


# Netlists
def snapshot(*folders):
    """The bytes and modification time of every file under the folders, and every folder beside them."""
    found = {}
    for folder in folders:
        for path in sorted(Path(folder).rglob("*")):
            found[str(path)] = (path.read_bytes(), path.stat().st_mtime_ns) if path.is_file() else None
        for path in sorted(Path(folder).parent.iterdir()):
            found.setdefault(str(path), None)
    return found


@pytest.fixture
def project(tmp_path, monkeypatch, capsys):
    """A copy of the schematics with the netlist folders moved to tmp_path, netlisted once to leave good netlists."""
    schematics = tmp_path / "xschem"
    shutil.copytree(netlist.XSCHEM, schematics)
    monkeypatch.setattr(netlist, "XSCHEM", schematics)
    monkeypatch.setattr(netlist, "RCFILE", schematics / "xschemrc")
    monkeypatch.setattr(netlist, "CELLS", tmp_path / "build" / "netlist")
    monkeypatch.setattr(netlist, "BENCHES", tmp_path / "build" / "benches")
    print(f"netlisting a copy of the schematics into {tmp_path / 'build'}")
    assert cli.main(["netlist"]) == 0
    capsys.readouterr()
    assert sorted(path.name for path in netlist.CELLS.glob("*.spice")) == ["ota.spice", "ota_core.spice", "ota_mirrors.spice"]
    assert sorted(path.name for path in netlist.BENCHES.glob("*.spice")) == ["mirror.spice", "op.spice"]
    return tmp_path


def cut(path, lines):
    """Keep only the first lines of a file."""
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:lines]))


def test_good_run_replaces_the_netlists(project, capsys):
    before = snapshot(netlist.CELLS, netlist.BENCHES)
    print("netlisting the same schematics again")
    assert cli.main(["netlist"]) == 0
    after = snapshot(netlist.CELLS, netlist.BENCHES)
    assert after.keys() == before.keys(), "a fresh folder was left behind"
    for name, found in after.items():
        if found:
            assert found[0] == before[name][0], name
            assert found[1] > before[name][1], f"{name} was not written again"


# Netlist runs that must fail and leave the last good netlists as they were
def xschem_missing(project, monkeypatch):
    monkeypatch.setenv("PATH", empty_path(project))


def pdk_empty(project, monkeypatch):
    (project / "pdk").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(project / "pdk"))


def core_truncated(project, monkeypatch):
    cut(netlist.XSCHEM / "ota_core.sch", 160)


def core_only_pins(project, monkeypatch):
    cut(netlist.XSCHEM / "ota_core.sch", 20)


def symbol_missing(project, monkeypatch):
    path = netlist.XSCHEM / "ota_mirrors.sch"
    text = path.read_text()
    old = "C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MTP"
    assert old in text
    path.write_text(text.replace(old, "C {sky130_fd_pr/nokit_fet.sym} 440 0 0 0 {name=MTP"))


def device_removed(project, monkeypatch):
    path = netlist.XSCHEM / "ota_mirrors.sch"
    text, count = re.subn(r"(?ms)^C \{sky130_fd_pr/pfet_01v8_lvt\.sym\} 440 0 0 0 \{name=MTP\n.*?^\}\n", "", path.read_text())
    assert count == 1
    path.write_text(text)


def device_renamed(project, monkeypatch):
    path = netlist.XSCHEM / "ota_mirrors.sch"
    text = path.read_text()
    assert text.count("{name=MTP\n") == 1
    path.write_text(text.replace("{name=MTP\n", "{name=MTQ\n"))


def bench_truncated(project, monkeypatch):
    cut(netlist.XSCHEM / "benches" / "mirror.sch", 30)


@pytest.mark.parametrize("breaks, message", [
    (xschem_missing, "error: xschem is not installed or not on PATH"),
    (pdk_empty, "error: PDK_ROOT is .*pdk, which holds no xschemrc and sky130_fd_pr symbols"),
    (core_truncated, "error: xschem exited with"),
    (core_only_pins, "error: xschem exited with|the netlist of ota_core has no instance"),
    (symbol_missing, r"error: xschem found no symbol for MTP \(nokit_fet\)"),
    (device_removed, "error: xschem exited with .*ota_mirrors.sch|the netlist of ota_mirrors has no instance XMTP"),
    (device_renamed, "error: the netlist of ota_mirrors has no instance XMTP"),
    (bench_truncated, "error: (xschem exited with|the bench)"),
], ids=["xschem_missing", "pdk_empty", "core_truncated", "core_only_pins", "symbol_missing", "device_removed",
        "device_renamed", "bench_truncated"])
def test_failed_netlist_keeps_the_last_good_one(project, monkeypatch, capsys, breaks, message):
    before = snapshot(netlist.CELLS, netlist.BENCHES)
    print(f"breaking the copy: {breaks.__name__}")
    breaks(project, monkeypatch)
    refused(["netlist"], capsys, message)
    assert snapshot(netlist.CELLS, netlist.BENCHES) == before


def test_write_cells_keeps_the_last_good_netlists(project):
    before = snapshot(netlist.CELLS)
    cut(netlist.XSCHEM / "ota_core.sch", 20)
    print("netlisting the cells with ota_core.sch cut to its pins")
    with pytest.raises(netlist.NetlistError) as error:
        netlist.write_cells(netlist.CELLS, netlist.XSCHEM)
    print(f"refused: {error.value}")
    assert snapshot(netlist.CELLS) == before
