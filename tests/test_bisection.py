"""Bisection tests"""

import math

import pytest

from trisub.bisection import bisect

ROOT = 0.3


def test_square_root_of_two():
    print("x * x < 2 on [1, 2], 40 steps")
    low, high = bisect(lambda x: x * x < 2, 1.0, 2.0, 40)
    assert low <= math.sqrt(2) <= high
    assert high - low == 2.0 ** -40


@pytest.mark.parametrize("below, low, high", [
    (lambda x: x < ROOT, 0.0, 1.0),
    (lambda x: x > ROOT, 1.0, 0.0),
], ids=["holds_under_the_root", "holds_over_the_root"])
def test_either_order_of_a_monotone_predicate(below, low, high):
    print(f"bisecting {ROOT} from [{low}, {high}], low on the side where the predicate holds")
    found_low, found_high = bisect(below, low, high, 40)
    assert below(found_low) and not below(found_high)
    assert min(found_low, found_high) <= ROOT <= max(found_low, found_high)
    assert abs(found_high - found_low) == 2.0 ** -40


def test_predicate_that_always_holds_runs_to_the_upper_bound():
    print("a predicate true everywhere on [0, 1], 10 steps")
    assert bisect(lambda x: True, 0.0, 1.0, 10) == (1 - 2.0 ** -10, 1.0)


def test_no_steps_returns_the_bounds():
    print("steps = 0 leaves [low, high] as given and never calls the predicate")
    calls = []
    assert bisect(lambda x: calls.append(x) or True, -3.5, 7.25, 0) == (-3.5, 7.25)
    assert calls == []
