"""Design targets of the sizer"""

from pathlib import Path

import pytest

from trisub import cli
from trisub.sizing import targets, topology

CASES = Path(__file__).parent / "cases" / "targets"

REFUSED = {
    "missing_tail.toml": "[current] has no tail",
    "garbled.toml": "",
    "text_number.toml": "capacitance_pf must be a positive number",
    "negative_margin.toml": "phase_margin_deg must be a positive number",
    "unknown_group.toml": "unknown group extra",
    "missing_group.toml": "no group qfg",
    "supply_order.toml": "the supply must rise",
    "level_on_rule.toml": "takes no level",
    "level_of_one.toml": "is not under 1, the weak-inversion limit",
    "gm_id_entry.toml": "unknown entry gm_id",
    "nokit_model.toml": "is not one of",
    "device_twice.toml": "devices in more than one group: MP2",
    "missing_mirror.toml": "[mirror] has no vcp_diode_l",
}


def test_design_targets_load():
    print("loading design/ota.toml")
    found = targets.load()
    assert found.c_load == pytest.approx(10e-12)
    assert found.amps("tail") == pytest.approx(200e-9)
    assert found.groups["pair_p"].devices == ("MP1", "MP2")
    topology.check_targets(found)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_bad_target_file_fails(name):
    print(f"loading {name}, which must be refused")
    with pytest.raises(targets.TargetError) as error:
        targets.load(CASES / name)
    print(f"refused: {error.value}")
    assert name in str(error.value)
    assert REFUSED[name] in str(error.value)


def test_missing_target_file_fails(tmp_path):
    print("loading a target file that is not there")
    with pytest.raises(targets.TargetError, match="No such file"):
        targets.load(tmp_path / "ota.toml")


def test_group_with_another_device_fails(tmp_path):
    print("a group that names a device the core does not hold in it")
    path = tmp_path / "ota.toml"
    path.write_text(targets.TARGETS.read_text().replace('devices = ["M9"]', 'devices = ["M11"]'))
    with pytest.raises(topology.SizingError, match="out_p"):
        topology.check_targets(targets.load(path))


def test_command_line_reports_one_error_line(capsys):
    print("trisub size on a garbled target file")
    assert cli.main(["size", "--targets", str(CASES / "garbled.toml")]) == 1
    lines = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    print(lines)
    assert len(lines) == 1 and lines[0].startswith("error:")
