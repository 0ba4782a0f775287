"""Worker count tests"""

import os
import subprocess

import pytest

from trisub import spice
from trisub.design import ROOT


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


def planned(*arguments):
    """The commands that make would run for the given targets and variables, all targets taken as out of date."""
    done = subprocess.run(["make", "-n", "-B", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_make_passes_jobs_to_every_corner_runner():
    print("make -n -B test size JOBS=3")
    lines = planned("test", "size", "JOBS=3")
    assert ".venv/bin/trisub tables --jobs 3" in lines
    assert ".venv/bin/trisub size --jobs 3" in lines
    assert "TRISUB_JOBS=3 .venv/bin/python -m pytest -v --capture=tee-sys" in lines
    assert lines.index(".venv/bin/trisub tables --jobs 3") < lines.index("TRISUB_JOBS=3 .venv/bin/python -m pytest -v --capture=tee-sys")


def test_make_default_is_one_job_a_core():
    cores = len(os.sched_getaffinity(0))
    print(f"make -n -B tables with OMP_NUM_THREADS=1 and {cores} cores in this process's affinity")
    assert f".venv/bin/trisub tables --jobs {cores}" in planned("tables")
