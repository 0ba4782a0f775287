"""Top mirror level tests"""

import pytest

from trisub.sizing import top_level
from trisub.sizing.corners import Corner
from trisub.sizing.topology import SizingError


def trial(level, cascodes, room):
    return top_level.Trial(level, cascodes, "fs27_1v20", room, "ssm40_1v08")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["higher_first", "lower_first"])
def test_higher_level_is_taken_where_both_hold(order):
    candidates = [trial(0.365, 0.004, 0.080), trial(0.31, 0.020, 0.040)]
    trials = [candidates[index] for index in order]
    print("both levels hold the cascodes and M6: " + "; ".join(entry.line() for entry in trials))
    assert top_level.choose(trials).level == 0.365


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["higher_first", "lower_first"])
def test_level_that_holds_beats_one_that_misses(order):
    candidates = [trial(0.365, -0.030, 0.080), trial(0.31, 0.002, 0.040)]
    trials = [candidates[index] for index in order]
    print("only the lower level holds the cascodes: " + "; ".join(entry.line() for entry in trials))
    assert top_level.choose(trials).level == 0.31


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["higher_first", "lower_first"])
def test_least_cascode_shortfall_is_taken_where_m6_has_room(order):
    candidates = [trial(0.365, -0.030, 0.080), trial(0.31, -0.012, 0.040)]
    trials = [candidates[index] for index in order]
    print("neither holds the cascodes, both keep M6's room: " + "; ".join(entry.line() for entry in trials))
    assert top_level.choose(trials).level == 0.31


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["higher_first", "lower_first"])
def test_level_without_room_for_m6_is_passed_over(order):
    candidates = [trial(0.365, -0.030, 0.080), trial(0.31, 0.005, -0.001)]
    trials = [candidates[index] for index in order]
    print("the lower level holds the cascodes but leaves M6 1 mV short: " + "; ".join(entry.line() for entry in trials))
    assert top_level.choose(trials).level == 0.365


def test_no_trial_is_an_error():
    with pytest.raises(SizingError, match="no level"):
        top_level.choose([])


@pytest.mark.parametrize("last, wanted", [
    (trial(0.365, -0.001, 0.050), 0.365 * top_level.STEP),
    (trial(0.365, 0.001, 0.050), None),
    (trial(0.365, -0.030, -0.001), None),
])
def test_next_level_just_either_side_of_each_limit(last, wanted):
    print(f"after {last.line()}")
    found = top_level.following([last])
    assert found == (None if wanted is None else pytest.approx(wanted))


def test_steps_are_counted():
    trials = [top_level.Trial(0.365 * top_level.STEP ** index, -0.03, "fs27_1v20", 0.05, "ssm40_1v08", (("M7", 10 - index),))
              for index in range(top_level.STEPS + 1)]
    print(f"{len(trials)} levels tried, all short")
    assert top_level.following(trials) is None
    assert top_level.following(trials[:-1]) is not None


def test_corners_without_the_watched_crossing_are_refused():
    corners = [Corner("fs27_1v20", "fs", 27, 1.2), Corner("tt27_1v20", "tt", 27, 1.2)]
    with pytest.raises(SizingError, match="ff85_1v08"):
        top_level.watched(corners)


def test_step_that_moves_no_finger_ends_the_search():
    sizes = (("M7", 1), ("M9", 5))
    trials = [top_level.Trial(0.365, -0.09, "ff85_1v08", 0.1, "ssm40_1v08", sizes),
              top_level.Trial(0.31, -0.09, "ff85_1v08", 0.1, "ssm40_1v08", sizes)]
    print("a top mirror at one finger whose step kept every size")
    assert top_level.following(trials) is None
    moved = [trials[0], top_level.Trial(0.31, -0.08, "ff85_1v08", 0.08, "ssm40_1v08", (("M7", 1), ("M9", 4)))]
    assert top_level.following(moved) == pytest.approx(0.31 * top_level.STEP)


def test_headroom_margins_take_each_device_own_saturation_voltage():
    import numpy

    from trisub import design
    from trisub.sizing import operating, rules
    from trisub.sizing.corner_checks import headroom_margins

    core, mirrors = design.load_core(), design.load(design.MIRRORS)
    device = {entry.name: entry for entry in core.devices + mirrors.devices}
    corner = Corner("tt27_1v20", "tt", 27, 1.2)
    nodes = {"p1": numpy.array([0.90, 0.91]), "p2": numpy.array([0.90, 0.91]), "b": numpy.array([0.62, 0.58]),
             "a": numpy.array([0.63, 0.61]), "isink1": numpy.array([0.12, 0.13]), "isink2": numpy.array([0.12, 0.14])}
    currents = {"M7": numpy.array([100e-9, 250e-9]), "M8": numpy.array([100e-9, 250e-9]), "M8C": numpy.array([150e-9, 250e-9])}
    op = operating.OperatingPoint(devices={}, nodes={}, idd=0.0, qfg_offset=0.0, qfg_offset_low_gmin=None,
                                  sweep=operating.Sweep(input=numpy.array([0.5, 0.7]), nodes=nodes, idd=numpy.zeros(2), currents=currents))
    found = headroom_margins(op, corner, device, 0.98)
    unit = device["M6"].unit
    wanted = 0.47 - rules.saturation_voltage(unit.model, "tt", 27, unit.w, unit.l, 250e-9 / device["M6"].fingers, 0.98)
    print(f"M6: {found['M6'] * 1e3:.2f} mV from the margins, {wanted * 1e3:.2f} mV from the least V_DS of 0.47 V and the table rule's "
          f"saturation voltage at 250 nA; M5 {found['M5'] * 1e3:.2f} mV")
    assert found["M6"] == pytest.approx(wanted, abs=1e-9)
    assert found["M5"] < found["M6"]
    assert set(found) == {"M7C", "M8C", "M5", "M6"}

    # A sweep without node b cannot give M5's margin
    del nodes["b"]
    with pytest.raises(KeyError):
        headroom_margins(op, corner, device, 0.98)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["failed_last", "failed_first"])
def test_level_the_loop_failed_at_is_never_taken(order):
    candidates = [trial(0.365, -0.090, 0.080), top_level.failed(0.31, SizingError("a plate of 119.37 um is outside 2 to 100 um\nmore"))]
    trials = [candidates[index] for index in order]
    print("; ".join(entry.line() for entry in trials))
    assert top_level.choose(trials).level == 0.365
    assert candidates[1].error == "a plate of 119.37 um is outside 2 to 100 um"
    assert top_level.following([candidates[0], candidates[1]]) is None


def test_only_failed_levels_is_an_error():
    with pytest.raises(SizingError, match="no level"):
        top_level.choose([top_level.failed(0.31, SizingError("no convergence"))])
