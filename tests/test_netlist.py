"""Core and top-level netlist tests"""

import re
from pathlib import Path

import pytest

from trisub import design, netlist, schematic

CORE = Path(__file__).parent / "cases" / "netlist" / "ota_core.toml"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Schematics written from the fixed core table and netlisted with xschem."""
    folder = tmp_path_factory.mktemp("cells")
    print(f"writing the schematics of {CORE.name} into {folder / 'xschem'}")
    schematic.write_all(design.MIRRORS, CORE, folder / "xschem")
    print("netlisting ota_mirrors, ota_core and ota")
    paths = netlist.write_cells(folder / "netlist", folder / "xschem", design.MIRRORS, CORE)
    return {path.stem: path.read_text() for path in paths}


@pytest.fixture(scope="module")
def ota():
    return design.ota(design.load(), design.load_core(CORE))


def refused(check, text, cell, message):
    with pytest.raises(netlist.NetlistError) as error:
        check(text, cell)
    print(f"refused: {error.value}")
    assert message in str(error.value)


def edited(text, old, new):
    """The netlist with one piece of text replaced, which must occur."""
    assert re.search(old, text, re.M), old
    return re.sub(old, new, text, count=1, flags=re.M)


def test_core_netlist_passes(written, ota):
    print("checking ota_core.spice")
    netlist.check_cell(written["ota_core"], ota.instances["xcore"])
    assert re.search(r"(?m)^XCC nc out sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1$", written["ota_core"])
    assert re.search(r"(?m)^XRC a nc vss sky130_fd_pr__res_xhigh_po_0p35 L=70 mult=1 m=1$", written["ota_core"])


def test_top_netlist_holds_both_cells(written, ota):
    print("checking ota.spice")
    netlist.check_ota(written["ota"], ota)
    assert re.search(r"(?m)^\*\*\.subckt ota vdd vss inp inn out ibias$", written["ota"])
    for name in ("ota_mirrors", "ota_core"):
        assert len(re.findall(rf"(?m)^\.subckt {name} ", written["ota"])) == 1


# Core netlists, each a small edit of a good one
@pytest.mark.parametrize("old, new, message", [
    (r"^XCC .*\n", "", "the netlist of ota_core has no instance XCC"),
    (r"^XCC nc out ", "XCC out nc ", "XCC reads out nc sky130_fd_pr__cap_mim_m3_1, not nc out sky130_fd_pr__cap_mim_m3_1"),
    (r"^XCQ a qfg ", "XCQ a out ", "XCQ reads a out"),
    (r"^(XCC .*) W=40 ", r"\1 W=39.9 ", "XCC does not have W=40"),
    (r"^(XCQ .*) L=46 ", r"\1 L=46.01 ", "XCQ does not have L=46"),
    (r"^(XCC .*) MF=1 m=1$", r"\1 MF=2 m=2", "XCC does not have MF=1"),
    (r"^(XCC .*) m=1$", r"\1 m=2", "XCC does not have m=1"),
    (r"^(XCC .*) m=1$", r"\1 m=1 m=2", "XCC does not have m=1"),
    (r"__cap_mim_m3_1 W=40", "__cap_mim_m3_2 W=40", "XCC reads nc out sky130_fd_pr__cap_mim_m3_2"),
    (r"^(XRC .*) L=70 ", r"\1 L=60 ", "XRC does not have L=70"),
    (r"^(XRC .*) L=70 ", r"\1 L=70.01 ", "XRC does not have L=70"),
    (r"^XRC a nc vss ", "XRC a nc vdd ", "XRC reads a nc vdd"),
    (r"^XRC a nc ", "XRC nc a ", "XRC reads nc a vss"),
    (r"^XRC .*\n", "", "the netlist of ota_core has no instance XRC"),
    (r"^\*\*\.ends", "XCX a qfg sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1\n**.ends", "instances that the design does not: ['XCX']"),
], ids=["capacitor_lost", "plates_swapped", "plate_moved", "capacitor_narrower", "capacitor_longer", "capacitor_multiplied",
        "capacitor_m", "capacitor_m_twice", "capacitor_model", "resistor_shorter", "resistor_longer", "resistor_body",
        "resistor_ends_swapped", "resistor_lost", "capacitor_extra"])
def test_core_netlist_refused(written, ota, old, new, message):
    refused(netlist.check_cell, edited(written["ota_core"], old, new), ota.instances["xcore"], message)


# Top-level netlists, each a small edit of a good one
@pytest.mark.parametrize("old, new, message", [
    (r"^xcore .*\n", "", "the netlist of ota has no instance xcore"),
    (r"^xmirrors .*\n", "", "the netlist of ota has no instance xmirrors"),
    (r"ota vdd vss inp inn out ibias$", "ota vdd vss inn inp out ibias", "the netlist of ota has ports"),
    (r"ota vdd vss inp inn out ibias$", "ota vdd vss inp inn out", "the netlist of ota has ports"),
    (r"^xcore vdd vss inp inn ", "xcore vdd vss inn inp ", "xcore reads vdd vss inn inp"),
    (r"^(xmirrors .*) vcn vcp ", r"\1 vcp vcn ", "xmirrors reads"),
    (r"^(xcore .*) ota_core$", r"\1 ota_mirrors", "xcore reads"),
    (r"^\*\*\.ends", "x2 vdd vss inp inn out itail isink1 isink2 vbn vcn vcp vsw ota_core\n**.ends", "instances that the design does not: ['X2']"),
    (r"^\.subckt ota_core ", "* .subckt ota_core ", "the netlist of ota_core has no .subckt line"),
    (r"^\.subckt ota_core vdd vss inp inn ", ".subckt ota_core vdd vss inn inp ", "the netlist of ota_core has ports"),
    (r"^XCC .*\n", "", "the netlist of ota_core has no instance XCC"),
    (r"^XMTP .*\n(\+.*\n)*", "", "the netlist of ota_mirrors has no instance XMTP"),
    (r"^\*\*\.ends\n", "", "the netlist of ota has no .ends line"),
], ids=["core_lost", "mirrors_lost", "ports_swapped", "port_lost", "instance_nets_swapped", "bias_nets_swapped",
        "instance_cell", "instance_extra", "core_subckt_lost", "core_ports_swapped", "core_capacitor_lost",
        "mirror_device_lost", "ends_lost"])
def test_top_netlist_refused(written, ota, old, new, message):
    refused(netlist.check_ota, edited(written["ota"], old, new), ota, message)


def test_empty_top_netlist_refused(ota):
    refused(netlist.check_ota, "", ota, "the netlist of ota has no .subckt line")


def test_committed_cells_netlist(tmp_path):
    print("netlisting the committed xschem/ota_mirrors.sch, ota_core.sch and ota.sch")
    paths = netlist.write_cells(tmp_path / "netlist")
    assert paths == [tmp_path / "netlist" / name for name in ("ota_mirrors.spice", "ota_core.spice", "ota.spice")]
    assert all(path.stat().st_size > 0 for path in paths)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["netlist"], "the fresh folder was left behind"


def test_netlist_follows_its_own_folder(tmp_path):
    """A top level written outside the project netlists the cells beside it, not the committed ones."""
    core = tmp_path / "ota_core.toml"
    core.write_text(CORE.read_text().replace("w = 40\nl = 40", "w = 12.34\nl = 40"))
    print(f"writing and netlisting the schematics of {core} in {tmp_path / 'xschem'}")
    schematic.write_all(design.MIRRORS, core, tmp_path / "xschem")
    text = netlist.write_cells(tmp_path / "netlist", tmp_path / "xschem", design.MIRRORS, core)[-1].read_text()
    assert re.search(r"(?m)^XCC nc out sky130_fd_pr__cap_mim_m3_1 W=12.34 ", text)

    # Check that the committed top level differs, and is refused against these sizes
    text = netlist.xschem(schematic.XSCHEM / "ota.sch", tmp_path / "committed", "ota.spice").read_text()
    assert "W=12.34" not in text
    with pytest.raises(netlist.NetlistError) as error:
        netlist.check_ota(text, design.load_ota(design.MIRRORS, core))
    print(f"refused: {error.value}")
