"""Loop-deck compensation search tests"""

import math

import pytest

from trisub.sizing import loop_search
from trisub.sizing.compensation import DrawnPassives
from trisub.sizing.topology import SizingError

LIMITS = loop_search.Limits(
    pm_deg={"tt27_1v20": 60.0, "ff85_1v08": 55.0, "ffm40_1v32_highrc": 55.0},
    gbw_hz=60e3, gbw_corners=("ss85_1v32",), slew_v_per_s=25e3, slew_corners=("fs27_1v08",), bound_corner="ffm40_1v32_highrc")
PASSIVES = DrawnPassives(49.0, 40.0, 40.0)


def point(pm=None, gbw=70e3, slew=40e3, cc=4e-12, rc=0.4e6):
    found = {"tt27_1v20": 65.0, "ff85_1v08": 58.0, "ffm40_1v32_highrc": 62.0}
    found.update(pm or {})
    return loop_search.Point(cc=cc, rc=rc, passives=PASSIVES, pm_deg=found, gbw_hz={"ss85_1v32": gbw},
                             slew_v_per_s={"fs27_1v08": slew})


def failing(checks):
    return [(check.corner, check.name) for check in checks if not check.holds]


# ---------------------------------------------------------------- judging a point


@pytest.mark.parametrize("pm, holds", [(55.01, True), (54.99, False)])
def test_crossing_just_past_and_just_under_its_target(pm, holds):
    print(f"ff85_1v08 at {pm} deg against 55 deg")
    found = loop_search.judge(point({"ff85_1v08": pm}), LIMITS)
    assert failing(found) == ([] if holds else [("ff85_1v08", "loop_pm")])
    assert loop_search.pm_margin(point({"ff85_1v08": pm}), LIMITS) == pytest.approx(pm - 55)


def test_lock_corner_is_held_to_the_design_target():
    print("tt27_1v20 at 59.9 deg, above the row but under the 60 deg target")
    assert failing(loop_search.judge(point({"tt27_1v20": 59.9}), LIMITS)) == [("tt27_1v20", "loop_pm")]


def test_r_c_just_past_its_upper_bound_fails_the_bound():
    print("ffm40_1v32_highrc at 54.99 deg, where a larger R_c drops it")
    assert failing(loop_search.judge(point({"ffm40_1v32_highrc": 54.99}), LIMITS)) == [("ffm40_1v32_highrc", "rc_upper_bound")]
    assert failing(loop_search.judge(point({"ffm40_1v32_highrc": 55.01}), LIMITS)) == []


@pytest.mark.parametrize("gbw, slew, wanted", [
    (59.9e3, 40e3, [("ss85_1v32", "gbw")]),
    (60.1e3, 40e3, []),
    (70e3, 24.9e3, [("fs27_1v08", "slew_rise")]),
    (70e3, 25.1e3, []),
])
def test_gbw_and_slew_just_past_and_under_their_limits(gbw, slew, wanted):
    print(f"GBW {gbw / 1e3} kHz, rising slew {slew / 1e3} mV/us")
    assert failing(loop_search.judge(point(gbw=gbw, slew=slew), LIMITS)) == wanted


def test_margin_takes_the_least_in_either_order():
    low_first = point({"tt27_1v20": 60.5, "ff85_1v08": 56.0})
    low_second = point({"tt27_1v20": 61.0, "ff85_1v08": 55.5})
    print("margins 0.5 deg and 1.0 deg, then 1.0 deg and 0.5 deg")
    assert loop_search.pm_margin(low_first, LIMITS) == pytest.approx(0.5)
    assert loop_search.pm_margin(low_second, LIMITS) == pytest.approx(0.5)


@pytest.mark.parametrize("field", ["pm_deg", "gbw_hz", "slew_v_per_s"])
def test_point_missing_a_corner_is_an_error(field):
    print(f"a point whose {field} lacks a corner")
    found = point()
    values = dict(getattr(found, field))
    values.popitem()
    broken = loop_search.Point(**{**found.__dict__, field: values})
    with pytest.raises(SizingError, match="gave no|no rising slew"):
        loop_search.judge(broken, LIMITS)


# ---------------------------------------------------------------- the search


def fake_loop(cc, rc):
    """Phase margins of a made-up amplifier: more C_c lifts every corner, and R_c past 0.5 MOhm drops the bound corner."""
    base = 60 + 20 * math.log(cc / 4e-12)
    ratio = rc / rule(cc)
    return {"tt27_1v20": base + 8 * math.log(ratio), "ff85_1v08": base - 3 + 5 * math.log(ratio),
            "ffm40_1v32_highrc": base + 4 - 12 * max(0.0, ratio - 1.3)}


def rule(cc):
    return (10e-12 + cc) / (20e-6 * cc)


def deck_of(shift):
    def evaluate(cc, rc):
        found = {name: value + shift.get(name, 0.0) for name, value in fake_loop(cc, rc).items()}
        return loop_search.Point(cc=cc, rc=rc, passives=PASSIVES, pm_deg=found, gbw_hz={"ss85_1v32": 2.5e-7 / cc},
                                 slew_v_per_s={"fs27_1v08": 200e-9 / (cc + 1.7e-12)})
    return evaluate


def test_search_meets_every_target_on_the_deck_where_the_model_is_optimistic():
    shift = {"ff85_1v08": -1.5, "tt27_1v20": -0.8}
    print(f"the deck sits {shift} below the model")
    chosen, history = loop_search.search(deck_of(shift), fake_loop, rule, 5e-12, LIMITS, log=print)
    for entry in history:
        print(entry.line())
    assert loop_search.pm_margin(chosen, LIMITS) >= 0
    assert loop_search.pm_margin(chosen, LIMITS) < 0.5
    assert len(history) <= loop_search.MOVES


def test_search_lowers_c_c_where_the_model_is_pessimistic():
    print("the deck sits 1 deg above the model at every corner")
    shift = {name: 1.0 for name in LIMITS.pm_deg}
    plain, _ = loop_search.search(deck_of({}), fake_loop, rule, 5e-12, LIMITS, log=print)
    lifted, _ = loop_search.search(deck_of(shift), fake_loop, rule, 5e-12, LIMITS, log=print)
    print(f"C_c {plain.cc * 1e12:.4f} pF on the model's own deck, {lifted.cc * 1e12:.4f} pF on the lifted one")
    assert lifted.cc < plain.cc


def test_search_with_no_point_that_passes_is_an_error_with_its_history():
    print("a deck 100 deg under the model at the bound corner, which no C_c within the steps buys back")
    with pytest.raises(SizingError, match="point 1: C_c") as error:
        loop_search.search(deck_of({"ffm40_1v32_highrc": -100.0}), fake_loop, rule, 5e-12, LIMITS, log=print, moves=3)
    print(error.value)


def test_deck_that_fails_to_run_is_an_error(tmp_path):
    print("the loop deck on a netlist that is not there")
    decks = loop_search.Decks(tmp_path / "decks", jobs=1)
    with pytest.raises(SizingError, match="1 of 1 deck runs failed: loop at tt27_1v20"):
        decks.run(tmp_path / "missing" / "ota.spice", [("loop", "tt27_1v20")])


# ---------------------------------------------------------------- the limits that the search reads


def test_rows_read_from_the_locked_specification():
    from trisub.sizing import corners

    found = corners.row_limit("phase_margin", "min"), corners.row_limit("gbw", "min")
    print(f"phase margin at least {found[0]} deg, GBW at least {found[1]} kHz")
    assert found == (55, 60)


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = \"gbw\"\nmin = 60\n[[spec]]\nname = \"gbw\"\nmin = 61\n", "has 2 rows gbw"),
    ("[[spec]]\nname = \"dc_gain\"\nmin = 75\n", "has 0 rows gbw"),
    ("[[spec]]\nname = \"gbw\"\nmin = \"60k\"\n", "min must be a number"),
    ("[[spec]\nname = \"gbw\"\n", "is not valid TOML"),
])
def test_missing_twice_or_garbled_row_is_refused(tmp_path, text, message):
    from trisub.sizing import corners

    path = tmp_path / "limits.toml"
    path.write_text(text)
    print(f"reading gbw from: {text!r}")
    with pytest.raises(corners.CornerError, match=message):
        corners.row_limit("gbw", "min", path)


def test_missing_limits_file_is_refused(tmp_path):
    from trisub.sizing import corners

    with pytest.raises(corners.CornerError, match="cannot read the rows"):
        corners.row_limit("gbw", "min", tmp_path / "missing.toml")
