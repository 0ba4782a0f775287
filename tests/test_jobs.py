"""Worker count tests"""

import os

import pytest

from trisub import spice


@pytest.mark.parametrize("text", ["1", "2"])
def test_environment_count_is_taken(text, monkeypatch):
    print(f"TRISUB_JOBS={text}")
    monkeypatch.setenv("TRISUB_JOBS", text)
    assert spice.jobs() == int(text)


def test_unset_gives_one_a_core(monkeypatch):
    monkeypatch.delenv("TRISUB_JOBS", raising=False)
    cores = len(os.sched_getaffinity(0))
    print(f"TRISUB_JOBS unset, {cores} cores in this process's affinity")
    assert spice.jobs() == cores


@pytest.mark.parametrize("text", ["0", "-1", "two", "2.5", "", "0x2"])
def test_bad_environment_count_fails(text, monkeypatch):
    print(f"TRISUB_JOBS={text!r}")
    monkeypatch.setenv("TRISUB_JOBS", text)
    with pytest.raises(spice.SpiceError, match="TRISUB_JOBS must be a whole number of at least 1"):
        spice.jobs()


def test_requested_count_comes_before_the_environment(monkeypatch):
    print("jobs(3) with TRISUB_JOBS=2, and jobs(0)")
    monkeypatch.setenv("TRISUB_JOBS", "2")
    assert spice.jobs(3) == 3 and spice.jobs(1) == 1
    for bad in (0, -2, 1.5, True):
        with pytest.raises(spice.SpiceError, match="at least 1"):
            spice.jobs(bad)


def test_corner_runners_take_the_environment_count(monkeypatch, tmp_path):
    from trisub.sizing import operating, passives
    print("run_corners and characterise with TRISUB_JOBS=0 fail before any ngspice run")
    monkeypatch.setenv("TRISUB_JOBS", "0")
    with pytest.raises(spice.SpiceError, match="TRISUB_JOBS"):
        operating.run_corners([], tmp_path, tmp_path / "operating", devices=[], nodes=[])
    with pytest.raises(spice.SpiceError, match="TRISUB_JOBS"):
        passives.characterise(tmp_path / "passives")
    assert not any(tmp_path.iterdir())
