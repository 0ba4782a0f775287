"""Sizer loop tests"""

import dataclasses
import math

import pytest

from trisub.sizing import groups, sizer
from trisub.sizing.topology import SizingError


@dataclasses.dataclass(frozen=True)
class Record:
    fingers: dict | None
    ca: float | None
    cc: float | None


START = Record(None, None, None)


def stepper(states):
    """A fake step that hands out the given states in turn and counts its calls."""
    calls = []

    def step(record, number):
        calls.append(record)
        assert number == len(calls)
        return states[len(calls) - 1]

    return step, calls


def state(fingers, ca=0.3e-12, cc=2.0e-12):
    return Record({"MP1": fingers, "MSW": 4}, ca, cc)


# ---------------------------------------------------------------- iterate


def test_loop_that_never_settles_fails_with_its_history():
    step, calls = stepper([state(10 + number) for number in range(20)])
    print("a step whose MP1 count changes every pass")
    with pytest.raises(SizingError, match="did not converge in 10 passes") as raised:
        sizer.iterate(step, START, max_passes=10)
    text = str(raised.value)
    print(text)
    lines = [line for line in text.splitlines() if line.startswith("pass ")]
    assert len(calls) == 10
    assert [line.split(":")[0] for line in lines] == [f"pass {number}" for number in range(1, 11)]
    assert "MP1 10 MSW 4" in lines[0] and "MP1 19 MSW 4" in lines[-1]
    assert "C_A 0.3000 pF, C_c 2.0000 pF" in lines[0]


def test_loop_that_settles_returns_on_the_next_pass():
    states = [state(10), state(12), state(13), state(13), state(14)]
    step, calls = stepper(states)
    print("a step that settles after three passes")
    final, history = sizer.iterate(step, START, max_passes=10)
    print(f"returned after {len(calls)} passes")
    assert len(calls) == 4 and history == states[:4] and final is states[3]
    assert calls[0] is START and calls[3] is states[2]


def test_first_pass_is_never_taken_as_settled():
    states = [state(10), state(10)]
    step, calls = stepper(states)
    print("a step that returns the start's own sizes")
    final, history = sizer.iterate(step, state(10), max_passes=10)
    assert len(calls) == 2 and final is states[1]


@pytest.mark.parametrize("key", ["cc", "ca"])
@pytest.mark.parametrize("factor, passes", [
    pytest.param(1.011, 3, id="up 1.1 %"), pytest.param(1.009, 2, id="up 0.9 %"),
    pytest.param(1 / 1.011, 3, id="down 1.1 %"), pytest.param(1 / 1.009, 2, id="down 0.9 %"),
])
def test_capacitance_just_past_the_tolerance(key, factor, passes):
    first = state(10)
    moved = dataclasses.replace(first, **{key: getattr(first, key) * factor})
    states = [first, moved, dataclasses.replace(moved)]
    step, calls = stepper(states)
    change = sizer.changed(getattr(first, key), getattr(moved, key))
    print(f"{key} moves by {change * 100:.3f} % between passes 1 and 2")
    final, history = sizer.iterate(step, START, max_passes=10, tolerance=0.01)
    assert len(calls) == passes and len(history) == passes


def test_loop_with_a_nan_capacitance_does_not_settle():
    states = [state(10, cc=math.nan)] * 3
    step, calls = stepper(states)
    print("a step that gives C_c as nan every pass")
    with pytest.raises(SizingError, match="did not converge in 3 passes"):
        sizer.iterate(step, START, max_passes=3)


# ---------------------------------------------------------------- closest_ratio


@pytest.mark.parametrize("ratio, least, expected", [
    (0.5, 4, (4, 2)),
    (0.75, 4, (4, 3)),
    (1.5, 2, (2, 3)),
    (0.7, 4, (10, 7)),
    (0.7, 2, (3, 2)),
    (0.2, 1, (3, 1)),
])
def test_closest_ratio(ratio, least, expected):
    found = groups.closest_ratio(ratio, least)
    print(f"ratio {ratio} from {least} MSA fingers: MSA {found[0]}, MSB {found[1]}, {found[1] / found[0]:.4f}")
    assert found == expected


# ---------------------------------------------------------------- changed


@pytest.mark.parametrize("old, new", [(1.0, 1.1), (1.1, 1.0)])
def test_changed_numbers_in_either_order(old, new):
    print(f"change from {old} to {new}")
    assert sizer.changed(old, new) == pytest.approx(0.1 / 1.1, rel=1e-12)


def test_changed_equal_missing_and_zero():
    print("equal values, a value that was not there, and a move off zero")
    assert sizer.changed(2e-12, 2e-12) == 0.0
    assert sizer.changed(None, 2e-12) == math.inf
    assert sizer.changed(0.0, 1e-12) == 1.0


@pytest.mark.parametrize("old, new", [
    ({"a": 1.0, "b": 2.0, "c": 3.0}, {"a": 1.0, "b": 2.2, "c": 3.03}),
    ({"a": 1.0, "b": 2.2, "c": 3.03}, {"a": 1.0, "b": 2.0, "c": 3.0}),
    ({"c": 3.0, "b": 2.0}, {"c": 3.03, "b": 2.2}),
    ({"b": 2.0, "c": 3.0}, {"b": 2.2, "c": 3.03}),
])
def test_changed_dicts_take_the_largest_in_any_order(old, new):
    print(f"change from {old} to {new}")
    assert sizer.changed(old, new) == pytest.approx(0.2 / 2.2, rel=1e-12)


def test_changed_dict_with_a_new_key():
    print("a key that the old dict lacks")
    assert sizer.changed({"a": 1.0}, {"a": 1.0, "b": 2.0}) == math.inf
    assert sizer.changed(None, {"a": 1.0}) == math.inf


def test_changed_dict_with_a_dropped_key():
    print("a key that the new dict lacks")
    assert sizer.changed({"a": 1.0, "b": 2.0}, {"a": 1.0}) == math.inf
