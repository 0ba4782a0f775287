"""Sizer outputs and pass records"""

import dataclasses
import math

import pytest

from trisub import cli
from trisub.sizing import bias as bias_stage
from trisub.sizing import compensation, corners, passives, sizer, writers
from trisub.sizing.topology import SizingError

COMMITTED = [*sizer.outputs(sizer.sizing_report.REPORT)]


def snapshot():
    return {path: path.read_bytes() for path in COMMITTED}


def refuse_simulation(*_args, **_kwargs):
    raise AssertionError("the sizer simulated before it checked its outputs")


def test_report_in_a_missing_folder_is_one_error_before_any_run(tmp_path, monkeypatch, capsys):
    print("trisub size --report into a folder that does not exist")
    monkeypatch.setattr(passives, "characterise", refuse_simulation)
    monkeypatch.setattr(sizer, "size", refuse_simulation)
    before = snapshot()
    status = cli.main(["size", "--report", str(tmp_path / "absent" / "sizing.rst")])
    errors = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    print(errors)
    assert status == 1
    assert len(errors) == 1 and errors[0].startswith("error: ") and "does not exist" in errors[0]
    assert snapshot() == before


def test_jobs_under_one_is_refused(monkeypatch, capsys):
    print("trisub size --jobs 0")
    monkeypatch.setattr(sizer, "size", refuse_simulation)
    status = cli.main(["size", "--jobs", "0"])
    errors = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    assert status == 1 and len(errors) == 1 and "at least 1" in errors[0]


def test_failed_run_leaves_the_committed_files(tmp_path, monkeypatch, capsys):
    print("a run that fails after sizing, while its outputs are staged")
    before = snapshot()

    def fails(*_args, **_kwargs):
        raise SizingError("a deliberate failure while staging")

    monkeypatch.setattr(sizer, "size", lambda *args, **kwargs: None)
    monkeypatch.setattr(sizer, "stage_outputs", fails)
    status = cli.main(["size", "--report", str(tmp_path / "sizing.rst")])
    assert status == 1 and "deliberate failure" in capsys.readouterr().err
    assert snapshot() == before and not (tmp_path / "sizing.rst").exists()


def record(number):
    corner = corners.Corner("tt27_1v20", "tt", 27, 1.2)
    start = bias_stage.Bias(corner=("tt", 27), vds={"M7": 0.25}, vsb={"M7": 0.0}, top_current=1.2e-7, cascode_current=1e-7,
                            output_current=None, replica_drop=0.035, headroom_correction={("ss", 85): -0.012})
    small = type("Small", (), {"gm1": 2.5e-6, "gm2": 1.6e-5, "ro1": 1e9, "ro2": 3e7, "ca_raw": 8e-13, "qfg_node": 8e-13,
                               "cq": 4.8e-12, "k": 0.85, "mirror_pole": 1e6, "c_tail": 2e-12})()
    found = type("Prediction", (), {"gain_db": 110.0, "gbw_hz": 8e4, "ugf_hz": 7e4, "pm_deg": 61.5})()
    return sizer.Pass(number=number, bias=start, passives=compensation.DrawnPassives(50.0, 42.5, 61.2), fingers={"MP1": 16, "M7": 2},
                      notes={"tail_ratio": 0.75, "switch_margins": {"tt27": 0.01, "ss85": 0.002}}, ca=8.1e-13, cq=4.8e-12,
                      cc=3.27e-12, rc=4.4e5, smalls={corner.name: small}, predictions={corner.name: found})


def test_pass_record_reads_back(tmp_path):
    print("one pass written as TOML and read back")
    path = tmp_path / "pass_3.toml"
    path.write_text(writers.pass_text(record(3)))
    found = writers.read_pass(path)
    print(path.read_text()[:400])
    assert found["pass"] == 3 and found["fingers"] == {"MP1": 16, "M7": 2}
    assert found["compensation"]["cc"] == 3.27e-12 and found["compensation"]["rc_length"] == 61.2
    assert found["bias"]["headroom_correction"] == {"ss85": -0.012}
    assert found["corner"]["tt27_1v20"]["pm_deg"] == 61.5
    assert math.isfinite(found["notes"]["switch_margin_ss85"])


def test_pass_record_is_frozen():
    print("a pass record cannot be changed once it is built")
    with pytest.raises(dataclasses.FrozenInstanceError):
        record(1).cc = 1e-12


@pytest.mark.parametrize("text, message", [
    ("pass = 1\n[fingers\n", "cannot read"),
    ("pass = 1\n[fingers]\n", "has no compensation"),
], ids=["garbled", "short"])
def test_pass_record_refuses_a_garbled_or_short_file(tmp_path, text, message):
    print(f"a pass record that is {message}")
    path = tmp_path / "pass_1.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        writers.read_pass(path)


def test_pass_record_refuses_a_missing_file(tmp_path):
    print("a pass record that is not there")
    with pytest.raises(SizingError, match="cannot read"):
        writers.read_pass(tmp_path / "pass_9.toml")
