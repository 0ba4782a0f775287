"""Design table tests"""

import pytest

from trisub import design

TABLE = design.MIRRORS


def changed(tmp_path, old, new):
    """A copy of the design table with one piece of text replaced, the first time it occurs."""
    text = TABLE.read_text()
    assert old in text, old
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def refusal(path):
    with pytest.raises(design.DesignError) as refused:
        design.load(path)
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
    path.write_text(TABLE.read_text().replace('w = 1\nl = 8', 'w = 1 l = 8', 1))
    assert "(at line 11, column 7)" in refusal(path)


def test_missing_table_is_refused(tmp_path):
    assert "No such file" in refusal(tmp_path / "absent.toml")
