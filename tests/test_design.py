"""Design table tests"""

from pathlib import Path

import pytest

from trisub import design

TABLE = design.MIRRORS
CORE = Path(__file__).parent / "cases" / "netlist" / "ota_core.toml"


def changed(tmp_path, old, new, table=TABLE):
    """A copy of a design table with one piece of text replaced, the first time it occurs."""
    text = table.read_text()
    assert old in text, old
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def refusal(path, loader=design.load):
    with pytest.raises(design.DesignError) as refused:
        loader(path)
    print(f"refused: {refused.value}")
    prefix = f"{path}: "
    assert str(refused.value).startswith(prefix)
    return str(refused.value)[len(prefix):]


def test_design_table_loads():
    cell = design.load()
    print(f"{cell.name}: {len(cell.devices)} devices in {len(cell.arrays)} rows")
    assert cell.device("MTP").fingers == 16 and cell.device("MTP").unit.l == 8
    assert [array.name for array in cell.arrays] == ["tail", "sinks", "pfeeds", "nfeeds", "ncasc", "pcasc"]


# Row checks, one case each
@pytest.mark.parametrize("old, new, message", [
    ('name = "MB5T4"', 'name = "MB3"', "MB3 is the name of 2 devices"),
    ('fingers = 4\nnets = ["ibias", "ibias"', 'fingers = 0\nnets = ["ibias", "ibias"', "MB1 needs at least one finger, not 0"),
    ('name = "pcasc"', 'name = "nfeeds"', "row nfeeds is listed 2 times"),
    ('pattern = "-PPWW-"', 'pattern = "-PPWX-"', "row nfeeds has letters with no device in its key: X"),
    ('B = "MB1", T = "MTP"', 'B = "MB1", T = "MTQ"', "row tail places MTQ, which is not a device"),
    ('pattern = "-PPWW-"', 'pattern = "-PPW-"', "MB9 has 2 fingers but its rows place 1"),
    ('pattern = "-PPWW-"', 'pattern = "-PPWWW-"', "MB9 has 2 fingers but its rows place 3"),
], ids=["name_twice", "no_finger", "row_twice", "letter_unknown", "device_unknown", "fingers_fewer", "fingers_more"])
def test_row_check(tmp_path, old, new, message):
    assert refusal(changed(tmp_path, old, new)) == message


# Entries, each refusal naming its device, unit or row
@pytest.mark.parametrize("old, new, message", [
    ('unit = "nc"\nfingers = 8', 'unit = "nx"\nfingers = 8', "MB3C: unit nx is not defined"),
    ('fingers = 8', 'fingers = 8.5', "MB3C: fingers must be a whole number, not 8.5"),
    ('fingers = 8', 'fingers = true', "MB3C: fingers must be a whole number, not True"),
    ('nets = ["isink1", "vbn", "vss", "vss"]', 'nets = ["isink1", "vbn", "vss"]',
     "M3: nets must list the drain, gate, source and bulk, not ['isink1', 'vbn', 'vss']"),
    ('name = "M4"\nunit = "nu"\nfingers = 12\n', 'name = "M4"\nunit = "nu"\nfinger = 12\n', "M4: unknown entry finger"),
    ('name = "MB6"\n', '', "device 10 has no name"),
    ('[unit.pu]\nmodel = "pfet_01v8_lvt"\nw = 1', '[unit.pu]\nmodel = "pfet_01v8_lvt"\nw = "1"',
     "unit pu: w must be a number in um, not '1'"),
    ('[unit.nu]\nmodel = "nfet_01v8_lvt"\nw = 1\nl = 8', '[unit.nu]\nmodel = "nfet_01v8_lvt"\nw = 1\nl = -8',
     "unit nu: l = -8 um must be positive"),
    ('[unit.nc]\nmodel = "nfet_01v8_lvt"\n', '[unit.nc]\n', "unit nc has no model"),
    ('centroid = true\nkey = { B = "MB1"', 'centriod = true\nkey = { B = "MB1"', "row tail: unknown entry centriod"),
    ('centroid = true\nkey = { B = "MB1"', 'centroid = "yes"\nkey = { B = "MB1"', "row tail: centroid must be true or false, not 'yes'"),
    ('pattern = "-PPWW-"', 'pattern = ["-PPWW-"]', "row nfeeds: pattern must be a string of letters, not ['-PPWW-']"),
    ('key = { P = "MB6", W = "MB9" }', 'key = { P = "MB6", WW = "MB9" }',
     "row nfeeds: key WW = 'MB9' must map one letter other than - to a device name"),
    ('reference_na = 50', 'reference_nA = 50', "the table: unknown entry reference_nA"),
], ids=["unit_unknown", "fingers_fraction", "fingers_bool", "nets_three", "entry_unknown", "name_missing", "w_text",
        "l_negative", "model_missing", "centroid_misspelt", "centroid_text", "pattern_list", "key_long", "top_unknown"])
def test_entry_check(tmp_path, old, new, message):
    assert refusal(changed(tmp_path, old, new)) == message


def test_truncated_table_names_the_device(tmp_path):
    text = TABLE.read_text()
    path = tmp_path / "table.toml"
    path.write_text(text[:text.index('fingers = 1\nnets = ["ncn1"')])
    assert refusal(path) == "MB5T1 has no fingers"


def test_garbled_table_names_the_line(tmp_path):
    path = tmp_path / "table.toml"
    text = TABLE.read_text()
    line = text[:text.index('w = 1\nl = 8')].count("\n") + 1
    print(f"joining the first w = 1 and l = 8, at line {line}, into one line")
    path.write_text(text.replace('w = 1\nl = 8', 'w = 1 l = 8', 1))
    assert f"(at line {line}, column 7)" in refusal(path)


def test_missing_table_is_refused(tmp_path):
    assert "No such file" in refusal(tmp_path / "absent.toml")


def test_reference_is_needed_by_the_bias_cell(tmp_path):
    assert refusal(changed(tmp_path, "reference_na = 50\n", "")) == "the table has no reference_na"


def test_core_table_loads():
    cell = design.load_core(CORE)
    print(f"{cell.name}: {len(cell.devices)} devices, {len(cell.capacitors)} capacitors, {len(cell.resistors)} resistors")
    assert cell.reference_na is None
    assert [(capacitor.name, capacitor.w, capacitor.l, capacitor.nets) for capacitor in cell.capacitors] == [
        ("CQ", 46, 46, ("a", "qfg")), ("CC", 40, 40, ("nc", "out"))]
    assert [(resistor.name, resistor.l, resistor.nets) for resistor in cell.resistors] == [("RC", 70, ("a", "nc", "vss"))]
    assert {"nc", "qfg", "a"} <= set(cell.nets())


def test_core_table_may_give_a_reference(tmp_path):
    path = changed(tmp_path, 'cell = "ota_core"\n', 'cell = "ota_core"\nreference_na = 50\n', CORE)
    assert design.load_core(path).reference_na == 50
    path = changed(tmp_path, 'cell = "ota_core"\n', 'cell = "ota_core"\nreference_na = "50"\n', CORE)
    assert refusal(path, design.load_core) == "the table: reference_na must be a number in nA, not '50'"


# Capacitor and resistor entries, each refusal naming the element
@pytest.mark.parametrize("old, new, message", [
    ('name = "CQ"\nmodel = "cap_mim_m3_1"\n', 'name = "CQ"\n', "CQ has no model"),
    ('model = "cap_mim_m3_1"\nw = 46', 'model = "cap_mim_m3_1"\nw = "46"', "CQ: w must be a number in um, not '46'"),
    ("w = 46\nl = 46\n", "w = 46\n", "CQ has no l"),
    ("w = 46\nl = 46", "w = 46\nl = 0", "CQ: l = 0 um must be positive"),
    ("w = 40\nl = 40", "w = -40\nl = 40", "CC: w = -40 um must be positive"),
    ('nets = ["a", "qfg"]', 'nets = ["a", "qfg", "vss"]', "CQ: nets must list the top and bottom plates, not ['a', 'qfg', 'vss']"),
    ('nets = ["nc", "out"]', 'nets = "nc out"', "CC: nets must be a list of nets, not 'nc out'"),
    ('nets = ["a", "qfg"]', 'nets = ["a", "a"]', "CQ has both plates on a"),
    ("w = 46\nl = 46\n", "w = 46\nl = 46\nmf = 2\n", "CQ: unknown entry mf"),
    ('name = "CC"\n', "", "capacitor 2 has no name"),
    ('model = "res_xhigh_po_0p35"\n', "", "RC has no model"),
    ("l = 70\n", "w = 0.35\nl = 70\n", "RC: unknown entry w"),
    ("l = 70\n", "", "RC has no l"),
    ("l = 70\n", "l = -70\n", "RC: l = -70 um must be positive"),
    ("l = 70\n", "l = true\n", "RC: l must be a number in um, not True"),
    ('nets = ["a", "nc", "vss"]', 'nets = ["a", "nc"]', "RC: nets must list the two ends and the body, not ['a', 'nc']"),
    ('nets = ["a", "nc", "vss"]', 'nets = ["a", "nc", 0]', "RC: nets must list the two ends and the body, not ['a', 'nc', 0]"),
    ('nets = ["a", "nc", "vss"]', 'nets = ["nc", "nc", "vss"]', "RC has both ends on nc"),
    ('[[resistor]]\nname = "RC"', '[resistor]\nname = "RC"', "the table: resistor must be a list of tables, not {'name': 'RC', 'model': 'res_xhigh_po_0p35', 'l': 70, 'nets': ['a', 'nc', 'vss']}"),
], ids=["capacitor_model_missing", "capacitor_w_text", "capacitor_l_missing", "capacitor_l_zero", "capacitor_w_negative",
        "capacitor_nets_three", "capacitor_nets_text", "capacitor_shorted", "capacitor_entry_unknown", "capacitor_name_missing",
        "resistor_model_missing", "resistor_w_given", "resistor_l_missing", "resistor_l_negative", "resistor_l_bool",
        "resistor_nets_two", "resistor_net_number", "resistor_shorted", "resistor_not_array"])
def test_passive_check(tmp_path, old, new, message):
    assert refusal(changed(tmp_path, old, new, CORE), design.load_core) == message


# Names shared between devices, capacitors and resistors
@pytest.mark.parametrize("old, new, message", [
    ('name = "CC"', 'name = "M10"', "M10 is the name of a device and a capacitor"),
    ('name = "RC"', 'name = "MQ1"', "MQ1 is the name of a device and a resistor"),
    ('name = "RC"', 'name = "CQ"', "CQ is the name of a capacitor and a resistor"),
    ('name = "CC"', 'name = "CQ"', "CQ is the name of 2 capacitors"),
], ids=["capacitor_device", "resistor_device", "resistor_capacitor", "capacitor_twice"])
def test_name_clash(tmp_path, old, new, message):
    assert refusal(changed(tmp_path, old, new, CORE), design.load_core) == message


def test_truncated_core_names_the_resistor(tmp_path):
    text = CORE.read_text()
    path = tmp_path / "table.toml"
    path.write_text(text[:text.index("l = 70")])
    assert refusal(path, design.load_core) == "RC has no l"


def test_garbled_capacitor_names_the_line(tmp_path):
    text = CORE.read_text()
    line = text[:text.index("w = 40\nl = 40")].count("\n") + 1
    path = tmp_path / "table.toml"
    path.write_text(text.replace("w = 40\nl = 40", "w = 40 l = 40"))
    assert f"(at line {line}, column 8)" in refusal(path, design.load_core)


def test_top_level_joins_the_cells():
    ota = design.ota(design.load(), design.load_core(CORE))
    print(f"{ota.name}: ports {' '.join(ota.ports)}, instances {', '.join(ota.instances)}")
    assert ota.ports == ["vdd", "vss", "inp", "inn", "out", "ibias"]
    assert {instance: cell.name for instance, cell in ota.instances.items()} == {"xmirrors": "ota_mirrors", "xcore": "ota_core"}


def ports_changed(tmp_path, ports):
    text = CORE.read_text()
    old = 'ports = ["vdd", "vss", "inp", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw"]'
    assert old in text
    path = tmp_path / "core.toml"
    path.write_text(text.replace(old, f"ports = {ports}".replace("'", '"')))
    return design.load_core(path)


@pytest.mark.parametrize("ports, message", [
    (["vdd", "vss", "inp", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp"],
     "ota_core has no port vsw, which joins the cells of ota"),
    (["vdd", "vss", "inp", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw", "spare"],
     "ota_core: the port spare is neither a port of ota nor a net that joins its cells"),
    (["vdd", "vss", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw"],
     "the port inp of ota reaches neither cell"),
], ids=["join_missing", "port_unknown", "port_open"])
def test_top_level_refuses_an_open_port(tmp_path, ports, message):
    core = ports_changed(tmp_path, ports)
    with pytest.raises(design.DesignError) as refused:
        design.ota(design.load(), core)
    print(f"refused: {refused.value}")
    assert str(refused.value) == message


def test_top_level_refuses_swapped_cells():
    print("joining the core as xmirrors and the bias cell as xcore")
    with pytest.raises(design.DesignError, match="xmirrors must be the cell ota_mirrors, not ota_core"):
        design.ota(design.load_core(CORE), design.load())
