"""Schematic and netlist tests"""

import re
from pathlib import Path

import pytest

from trisub import cli, design, netlist, schematic

TABLES = Path(__file__).parent / "cases" / "mirror_bench" / "tables"
CORE = Path(__file__).parent / "cases" / "netlist" / "ota_core.toml"
GENERATED = ["ota_mirrors.sch", "ota_core.sch", "ota_core.sym", "ota.sym", "ota.sch"]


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


def test_committed_files_are_current(tmp_path):
    written = schematic.write_all(folder=tmp_path)
    assert [path.name for path in written] == [*GENERATED, "ota_mirrors.sym"]
    for path in written:
        print(f"comparing xschem/{path.name} with the writer's output")
        assert (schematic.XSCHEM / path.name).read_text() == path.read_text(), f"xschem/{path.name} is stale: run trisub schematic and commit it"


@pytest.mark.parametrize("name, source", [
    ("ota_mirrors.sch", "design/ota_mirrors.toml"),
    ("ota_core.sch", "design/ota_core.toml"),
    ("ota_core.sym", "design/ota_core.toml"),
    ("ota.sym", "design/ota_mirrors.toml and design/ota_core.toml"),
    ("ota.sch", "design/ota_mirrors.toml and design/ota_core.toml"),
])
def test_header_names_its_source(name, source):
    texts = [line for line in (schematic.XSCHEM / name).read_text().splitlines() if line.startswith("T {")]
    print(f"{name}: {texts[0]}")
    assert texts[0].startswith(f"T {{Written by trisub schematic from {source}.")


def test_core_has_every_size():
    cell = design.load_core()
    placed = instances((schematic.XSCHEM / "ota_core.sch").read_text())
    for device in cell.devices:
        print(f"checking {device.name}")
        symbol, attributes = placed[device.name]
        assert symbol == f"sky130_fd_pr/{device.unit.model}.sym"
        assert (float(attributes["W"]), float(attributes["L"]), attributes["nf"], int(attributes["mult"])) == (
            pytest.approx(device.unit.w), pytest.approx(device.unit.l), "1", device.fingers)
    for capacitor in cell.capacitors:
        print(f"checking {capacitor.name}")
        symbol, attributes = placed[capacitor.name]
        assert symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
        assert (float(attributes["W"]), float(attributes["L"]), attributes["MF"]) == (pytest.approx(capacitor.w), pytest.approx(capacitor.l), "1")
    for resistor in cell.resistors:
        print(f"checking {resistor.name}")
        symbol, attributes = placed[resistor.name]
        assert symbol == "sky130_fd_pr/res_xhigh_po_0p35.sym"
        assert (float(attributes["L"]), attributes["mult"]) == (pytest.approx(resistor.l), "1")
    kit = {name for name, (symbol, _) in placed.items() if symbol.startswith("sky130_fd_pr/")}
    assert kit == {element.name for element in cell.elements()}


@pytest.mark.parametrize("name", ["ota_core.sym", "ota.sym"])
def test_symbol_pins_in_port_order(name):
    ports = design.load_core().ports if name == "ota_core.sym" else ["vdd", "vss", "inp", "inn", "out", "ibias"]
    text = (schematic.XSCHEM / name).read_text()
    print(f"{name}: pins {' '.join(schematic.pins_of(text))}")
    assert list(schematic.pins_of(text)) == ports
    assert 'K {type=subcircuit\nformat="@name @pinlist @symname"' in text


def test_symbol_matches_the_drawn_one():
    mirrors = design.load()
    drawn = (schematic.XSCHEM / "ota_mirrors.sym").read_text()
    written = schematic.write_symbol(mirrors.name, mirrors.ports, "design/ota_mirrors.toml")
    print("comparing the written symbol of ota_mirrors with xschem/ota_mirrors.sym, without the written-by line")
    assert [line for line in written.splitlines() if "Written by" not in line] == drawn.splitlines()


def test_top_level_places_both_cells():
    placed = instances((schematic.XSCHEM / "ota.sch").read_text())
    print(f"ota.sch holds {', '.join(placed)}")
    assert placed["xmirrors"][0] == "ota_mirrors.sym" and placed["xcore"][0] == "ota_core.sym"
    pins = [attributes["lab"] for symbol, attributes in placed.values() if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert pins == ["vdd", "vss", "inp", "inn", "out", "ibias"]


def test_top_level_refuses_a_symbol_out_of_order():
    ota = design.load_ota(design.MIRRORS, CORE)
    symbols = {cell.name: schematic.write_symbol(cell.name, cell.ports, "test") for cell in ota.cells}
    ports = ota.instances["xcore"].ports
    symbols["ota_core"] = schematic.write_symbol("ota_core", [ports[1], ports[0], *ports[2:]], "test")
    print("writing ota.sch over a symbol of ota_core with vdd and vss swapped")
    with pytest.raises(schematic.SchematicError, match="ota_core.sym has pins vss vdd"):
        schematic.write_ota(ota, symbols, "test")


def test_passive_without_a_symbol_fails(tmp_path):
    for old, new, message in [
        ('model = "cap_mim_m3_1"', 'model = "nokit"', "CQ: capacitor model nokit has no symbol here"),
        ('model = "res_xhigh_po_0p35"', 'model = "nokit"', "RC: resistor model nokit has no symbol here"),
    ]:
        path = tmp_path / "core.toml"
        path.write_text(CORE.read_text().replace(old, new, 1))
        print(f"writing {path} with {new}")
        with pytest.raises(schematic.SchematicError, match=message):
            schematic.write(design.load_core(path))


def test_refused_core_leaves_the_folder_alone(tmp_path):
    folder = tmp_path / "xschem"
    schematic.write_all(design.MIRRORS, CORE, folder)
    before = {path.name: path.read_text() for path in folder.iterdir()}
    core = tmp_path / "core.toml"
    core.write_text(CORE.read_text().replace('name = "CC"', 'name = "M10"'))
    print("writing from a core table with a name clash over a written folder")
    with pytest.raises(design.DesignError, match="M10 is the name of a device and a capacitor"):
        schematic.write_all(design.MIRRORS, core, folder)
    assert {path.name: path.read_text() for path in folder.iterdir()} == before


def test_core_schematic_netlists(tmp_path):
    cell = design.load_core(CORE)
    path = tmp_path / "ota_core.sch"
    path.write_text(schematic.write(cell, "ota_core.toml"))
    print(f"netlisting {path}")
    netlist.check_cell(netlist.xschem(path, tmp_path, "ota_core.spice").read_text(), cell)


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
    print("reading the port order of xschem/ota_mirrors.sch")
    cell = design.load()
    placed = instances(schematic.SCHEMATIC.read_text())
    pins = [attributes["lab"] for symbol, attributes in placed.values() if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert pins == cell.ports


def test_small_table(tmp_path):
    print("writing and netlisting pair.toml")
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
    print("writing pair.toml with the port iout listed twice")
    with pytest.raises(schematic.SchematicError, match="the port iout is listed 2 times"):
        schematic.write(cell)


def test_command_fails_on_bad_table(tmp_path, capsys):
    core = tmp_path / "core.toml"
    core.write_text(CORE.read_text().replace('model = "cap_mim_m3_1"', 'model = "nokit"', 1))
    status = cli.main(["schematic", "--core", str(core), "--output", str(tmp_path / "xschem")])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert printed.err.splitlines() == ["error: CQ: capacitor model nokit has no symbol here (use cap_mim_m3_1)"]
    assert not (tmp_path / "xschem").exists()


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print("netlisting xschem/ota_mirrors.sch")
    return netlist.xschem(schematic.SCHEMATIC, folder, "ota_mirrors.spice").read_text()


def test_netlist_of_committed_schematic(cell_netlist):
    print("checking the netlist of xschem/ota_mirrors.sch")
    netlist.check_cell(cell_netlist, design.load())
    assert re.search(r"(?m)^\*\*\.subckt ota_mirrors vdd vss ibias itail isink1 isink2 vbn vcn vcp vsw$", cell_netlist)


def test_netlist_without_a_device_fails(cell_netlist):
    print("checking the netlist of ota_mirrors without XMTP")
    text = re.sub(r"(?ms)^XMTP .*?(?=^X)", "", cell_netlist)
    with pytest.raises(netlist.NetlistError, match="no instance XMTP"):
        netlist.check_cell(text, design.load())


def test_netlist_with_a_wrong_finger_count_fails(cell_netlist):
    print("checking the netlist of ota_mirrors with m=12 on XMTP")
    text = cell_netlist.replace(" m=16", " m=12")
    assert text != cell_netlist
    with pytest.raises(netlist.NetlistError, match="XMTP"):
        netlist.check_cell(text, design.load())


def test_netlist_with_swapped_ports_fails(cell_netlist):
    print("checking the netlist of ota_mirrors with vdd and vss swapped")
    text = cell_netlist.replace("ota_mirrors vdd vss ibias", "ota_mirrors vss vdd ibias")
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.check_cell(text, design.load())


def test_netlist_with_an_extra_device_fails(cell_netlist):
    print("checking the netlist of ota_mirrors with an extra device")
    text = cell_netlist.replace("**.ends", "XEXTRA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1\n**.ends")
    with pytest.raises(netlist.NetlistError, match="XEXTRA"):
        netlist.check_cell(text, design.load())


def test_missing_schematic_fails(tmp_path):
    print("netlisting a schematic that does not exist")
    with pytest.raises(netlist.NetlistError, match="no schematic"):
        netlist.xschem(tmp_path / "absent.sch", tmp_path, "absent.spice")


def test_missing_symbol_fails(tmp_path):
    print("netlisting ota_mirrors with its devices from the kit nokit")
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
