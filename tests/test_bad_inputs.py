"""Bad input tests"""

import re
from pathlib import Path

import pytest

from trisub import cli, spice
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
