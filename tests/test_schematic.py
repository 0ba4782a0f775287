"""Schematic and netlist tests"""

import re
from pathlib import Path

import pytest

from trisub import cli, design, netlist, schematic

TABLES = Path(__file__).parent / "cases" / "mirror_bench" / "tables"


def instances(text):
    """Device name to its attributes, from the C lines of an xschem schematic."""
    found = {}
    for symbol, body in re.findall(r"(?ms)^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text):
        attributes = dict(re.findall(r"(\w+)=(\S+)", body))
        found[attributes["name"]] = (symbol, attributes)
    return found


def test_committed_schematic_is_current():
    written = schematic.write(design.load())
    committed = schematic.SCHEMATIC.read_text()
    print(f"comparing {schematic.SCHEMATIC.name} with the writer's output")
    assert committed == written, "xschem/ota_mirrors.sch is stale: run trisub schematic and commit it"


def test_header_names_its_source():
    lines = schematic.SCHEMATIC.read_text().splitlines()
    assert any(line.startswith("T {Written by trisub schematic from design/ota_mirrors.toml") for line in lines[:10])


def test_every_device_has_its_size():
    cell = design.load()
    placed = instances(schematic.SCHEMATIC.read_text())
    for device in cell.devices:
        print(f"checking {device.name}")
        symbol, attributes = placed[device.name]
        assert symbol == f"sky130_fd_pr/{device.unit.model}.sym"
        assert float(attributes["W"]) == pytest.approx(device.unit.w)
        assert float(attributes["L"]) == pytest.approx(device.unit.l)
        assert attributes["nf"] == "1"
        assert int(attributes["mult"]) == device.fingers
    devices = {name for name, (symbol, _) in placed.items() if symbol.startswith("sky130_fd_pr/")}
    assert devices == {device.name for device in cell.devices}


def test_ports_in_design_order():
    cell = design.load()
    placed = instances(schematic.SCHEMATIC.read_text())
    pins = [attributes["lab"] for symbol, attributes in placed.values() if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert pins == cell.ports


def test_small_table(tmp_path):
    text = schematic.write(design.load(TABLES / "pair.toml"), "pair.toml")
    placed = instances(text)
    assert placed["MOUT"][1]["W"] == "1" and placed["MOUT"][1]["mult"] == "6" and placed["MOUT"][1]["L"] == "8"
    assert placed["MLOAD"][1]["W"] == "5" and placed["MLOAD"][1]["mult"] == "3" and placed["MLOAD"][1]["L"] == "2"

    # Netlist it and read it back with the netlist check
    path = tmp_path / "pair.sch"
    path.write_text(text)
    output = netlist.xschem(path, tmp_path, "pair.spice")
    netlist.check_cell(output.read_text(), design.load(TABLES / "pair.toml"))


@pytest.mark.parametrize("table, error, message", [
    ("standard_vt.toml", schematic.SchematicError, "MLOAD: model nfet_01v8 has no symbol here"),
    ("idle_port.toml", schematic.SchematicError, "pair: ports ['spare'] reach no device"),
    ("no_fingers.toml", design.DesignError, "MOUT needs at least one finger, not 0"),
    ("three_nets.toml", design.DesignError, "MLOAD: nets must list the drain, gate, source and bulk"),
    ("twice.toml", design.DesignError, "MOUT is the name of 2 devices"),
])
def test_bad_table_fails(table, error, message):
    print(f"writing {table}")
    with pytest.raises(error) as refused:
        schematic.write(design.load(TABLES / table))
    assert message in str(refused.value)


def test_port_listed_twice_fails():
    cell = design.load(TABLES / "pair.toml")
    cell.ports.append("iout")
    with pytest.raises(schematic.SchematicError, match="the port iout is listed 2 times"):
        schematic.write(cell)


def test_command_fails_on_bad_table(tmp_path, capsys):
    status = cli.main(["schematic", "--design", str(TABLES / "standard_vt.toml"), "--output", str(tmp_path / "bad.sch")])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert printed.err.splitlines() == ["error: MLOAD: model nfet_01v8 has no symbol here (use pfet_01v8_lvt or nfet_01v8_lvt)"]
    assert not (tmp_path / "bad.sch").exists()


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print("netlisting xschem/ota_mirrors.sch")
    return netlist.xschem(schematic.SCHEMATIC, folder, "ota_mirrors.spice").read_text()


def test_netlist_of_committed_schematic(cell_netlist):
    netlist.check_cell(cell_netlist, design.load())
    assert re.search(r"(?m)^\*\*\.subckt ota_mirrors vdd vss ibias itail isink1 isink2 vbn vcn vcp vsw$", cell_netlist)


def test_netlist_without_a_device_fails(cell_netlist):
    text = re.sub(r"(?ms)^XMTP .*?(?=^X)", "", cell_netlist)
    with pytest.raises(netlist.NetlistError, match="no instance XMTP"):
        netlist.check_cell(text, design.load())


def test_netlist_with_a_wrong_finger_count_fails(cell_netlist):
    text = cell_netlist.replace(" m=16", " m=12")
    assert text != cell_netlist
    with pytest.raises(netlist.NetlistError, match="XMTP"):
        netlist.check_cell(text, design.load())


def test_netlist_with_swapped_ports_fails(cell_netlist):
    text = cell_netlist.replace("ota_mirrors vdd vss ibias", "ota_mirrors vss vdd ibias")
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.check_cell(text, design.load())


def test_netlist_with_an_extra_device_fails(cell_netlist):
    text = cell_netlist.replace("**.ends", "XEXTRA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1\n**.ends")
    with pytest.raises(netlist.NetlistError, match="XEXTRA"):
        netlist.check_cell(text, design.load())


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no schematic"):
        netlist.xschem(tmp_path / "absent.sch", tmp_path, "absent.spice")


def test_missing_symbol_fails(tmp_path):
    path = tmp_path / "nokit.sch"
    path.write_text(schematic.SCHEMATIC.read_text().replace("sky130_fd_pr/pfet_01v8_lvt.sym", "nokit/pfet_01v8_lvt.sym"))
    with pytest.raises(netlist.NetlistError, match="no symbol"):
        netlist.xschem(path, tmp_path, "nokit.spice")


def test_bench_check(tmp_path):
    print("netlisting the mirror bench")
    text = netlist.xschem(netlist.design.ROOT / "xschem" / "benches" / "mirror.sch", tmp_path, "mirror.spice").read_text()
    netlist.check_bench(text)
    broken = {
        "supply": text.replace("{vdd}", "1.2"),
        "control": text.replace(".control", "* control"),
        "models": ".lib models tt\n" + text,
        "instance": text.replace("x1 vdd", "* x1 vdd"),
        "subcircuit": text.replace(".subckt ota_mirrors", "* .subckt ota_mirrors"),
    }
    for name, deck in broken.items():
        print(f"checking a bench with its {name} broken")
        with pytest.raises(netlist.NetlistError):
            netlist.check_bench(deck)
