"""Model header tests"""

import pytest

from trisub import spice

ORDER = ("low", "typ", "high")

# An xhigh poly resistor with 1 V across it, and a MIM capacitor
DECK = """* passives at the {passives} corner
{header}vr top 0 1
xr top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=70
xc plate 0 sky130_fd_pr__cap_mim_m3_1 w=46 l=46
vc plate 0 0
.control
op
let resistance = -1/i(vr)
let capacitance = @c.xc.c1[capacitance]
print resistance capacitance
.endc
.end
"""


@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    """Resistance and capacitance of the two passives at each corner, tt and 27 C."""
    found = {}
    for passives in ORDER:
        folder = tmp_path_factory.mktemp(f"passives_{passives}")
        print(f"running the passives deck with passives {passives}")
        text = spice.run(DECK.format(passives=passives, header=spice.header("tt", 27, passives=passives)), folder, "passives")
        figures = spice.figures(text)
        print(f"  resistance {figures['resistance']:.6g} ohm, capacitance {figures['capacitance']:.6g} F")
        found[passives] = figures
    return found


@pytest.mark.parametrize("quantity", ["resistance", "capacitance"])
def test_passives_in_order(passives, quantity):
    values = [passives[corner][quantity] for corner in ORDER]
    print(f"{quantity} low, typical, high: {values}")
    assert values[0] < values[1] < values[2]


def test_typical_keeps_the_library_line():
    text = spice.header("tt", 27, 1.2)
    print(text)
    assert text == f".lib {spice.pdk_root() / spice.MODELS} tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


@pytest.mark.parametrize("process, passives", [("ss", "high"), ("ff", "low")])
def test_section_names_the_corner_files(process, passives):
    text = spice.header(process, 85, passives=passives)
    print(f"header of {process} with passives {passives}")
    assert ".lib " not in text
    assert f"parameters_fet_{process}.spice" in text
    for name in (f"parameters_res_{passives}.spice", f"parameters_cap_{passives}.spice",
                 f"res_{passives}__cap_{passives}.spice", f"res_{passives}__cap_{passives}__lin.spice"):
        assert text.count(name) == 1, name
    assert "_nom" not in text and "typical" not in text


def test_mismatch_section_keeps_its_seed():
    text = spice.header("tt", 27, seed=7, passives="high")
    print("header of tt_mm with passives high and seed 7")
    assert "section tt_mm" in text and ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "parameters_res_high.spice" in text


@pytest.mark.parametrize("passives", ["nom", "typical", "LOW", "", None])
def test_bad_passives_fail(passives):
    print(f"header with passives {passives!r}")
    with pytest.raises(spice.SpiceError, match="passives must be one of typ, low, high"):
        spice.header("tt", 27, passives=passives)


def test_unknown_section_fails():
    print("header of the section nokit with passives low")
    with pytest.raises(spice.SpiceError, match="has no section nokit"):
        spice.header("nokit", 27, passives="low")


def test_section_without_a_passive_file_fails(tmp_path, monkeypatch):
    kit = spice.pdk_root() / spice.MODELS
    copy = tmp_path / spice.MODELS
    copy.parent.mkdir(parents=True)
    for folder in kit.parent.iterdir():
        if folder.is_dir():
            (copy.parent / folder.name).symlink_to(folder)
    text = kit.read_text()
    assert ".include continuous/parameters_cap_nom.spice" in text
    copy.write_text(text.replace(".include continuous/parameters_cap_nom.spice\n", ""))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("header of tt with passives low from a library whose sections leave out the capacitor parameters")
    with pytest.raises(spice.SpiceError, match="does not include parameters_cap_nom"):
        spice.header("tt", 27, passives="low")
    assert spice.header("tt", 27).startswith(f".lib {copy} tt")
