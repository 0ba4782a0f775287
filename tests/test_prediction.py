"""Small-signal prediction tests"""

import math
from dataclasses import replace

import numpy
import pytest

from trisub.sizing import equations, prediction
from trisub.sizing.prediction import PredictionError, Stage


# Poles far apart: p2 near 12 times the unity-gain frequency, the zero of C_c near 8 times, 1/(R_c C_A) far above
FAR = Stage(gm1=2.5e-6, ro1=1e9, ca=0.2e-12, gm2=20e-6, ro2=30e6, cl=3e-12, name="far")
FAR_CC, FAR_RC = 5e-12, 1e3

# Limits of the comparison with the hand formula
UGF_TOLERANCE_PCT = 1.0
PM_TOLERANCE_DEG = 0.5

# The plan's values of finding O3, with an ideal QFG and with the divider (k = 0.67, 0.33 pF more at node A)
PLAN = Stage(gm1=2.5e-6, ro1=1e9, ca=0.3e-12, gm2=7.4e-6 + 8.6e-6, ro2=30e6, cl=10e-12, name="plan")
PLAN_DIVIDER = replace(PLAN, gm2=7.4e-6 + 0.67 * 8.6e-6, ca=0.63e-12, name="plan with divider")

DESIGN = Stage(gm1=2.5e-6, ro1=1e9, ca=0.3e-12, gm2=16e-6, ro2=30e6, cl=10e-12, mirror_pole=1e6, name="design")


def against_hand(model, stage, cc, rc):
    """(UGF error in %, phase-margin difference in degrees) of a model module against the two-pole hand formula."""
    found = model.predict(stage, cc, rc)
    ugf, pm, *_ = prediction.hand_estimate(stage, cc, rc)
    print(f"{stage.name}: model {found.ugf_hz / 1e3:.3f} kHz {found.pm_deg:.3f} deg, hand {ugf / 1e3:.3f} kHz {pm:.3f} deg")
    return 100 * (found.ugf_hz / ugf - 1), found.pm_deg - pm


# ---------------------------------------------------------------- the hand formula, poles far apart


def test_model_agrees_with_the_two_pole_hand_formula():
    ugf_error, pm_difference = against_hand(prediction, FAR, FAR_CC, FAR_RC)
    assert abs(ugf_error) <= UGF_TOLERANCE_PCT and abs(pm_difference) <= PM_TOLERANCE_DEG


@pytest.mark.parametrize("bug", ["zero_half_plane.patch", "pole_left_out.patch"])
def test_planted_model_bug_fails_the_hand_comparison(planted, bug):
    print(f"applying the deliberate test bug {bug}")
    ugf_error, pm_difference = against_hand(planted(bug), FAR, FAR_CC, FAR_RC)
    assert abs(ugf_error) > UGF_TOLERANCE_PCT or abs(pm_difference) > PM_TOLERANCE_DEG


def test_hand_formula_sees_a_zero_moved_to_the_other_half_plane():
    print("the hand formula's own zero, moved by choosing R_c above 1/g_m2")
    ugf, pm, _, _, zero = prediction.hand_estimate(FAR, FAR_CC, FAR_RC)
    mirrored_rc = 2 / FAR.gm2 - FAR_RC
    _, mirrored_pm, _, _, mirrored_zero = prediction.hand_estimate(FAR, FAR_CC, mirrored_rc)
    assert zero > 0 > mirrored_zero and mirrored_zero == pytest.approx(-zero)
    assert mirrored_pm - pm > 2 * PM_TOLERANCE_DEG
    assert abs(prediction.predict(FAR, FAR_CC, mirrored_rc).pm_deg - mirrored_pm) <= PM_TOLERANCE_DEG


def test_poles_and_zero_match_the_hand_values():
    found = prediction.predict(FAR, FAR_CC, FAR_RC)
    _, _, p1, p2, zero = prediction.hand_estimate(FAR, FAR_CC, FAR_RC)
    poles = [-pole.real * 2 * math.pi for pole in found.poles_hz]
    zeros = [zero_hz.real * 2 * math.pi for zero_hz in found.zeros_hz]
    print(f"poles {poles}, zeros {zeros}; hand p1 {p1:.4g}, p2 {p2:.4g}, zero {zero:.4g} rad/s")
    assert poles[0] == pytest.approx(p1, rel=0.01) and poles[1] == pytest.approx(p2, rel=0.02)

    # Far above p2 the output node is a capacitor to ground, so R_c sees C_A in series with C_c and C_L
    loop = 1 / (1 / FAR.ca + 1 / FAR_CC + 1 / FAR.cl)
    assert poles[2] == pytest.approx(1 / (FAR_RC * loop), rel=0.01)
    assert len(zeros) == 1 and zeros[0] == pytest.approx(zero, rel=0.02)


def test_phase_from_the_roots_matches_the_unwrapped_response():
    found = prediction.predict(DESIGN, 0.9426e-12, 725.6e3)
    omega = 2j * math.pi * found.ugf_hz
    phase = sum(numpy.angle(omega - 2j * math.pi * 0 - 2 * math.pi * zero) for zero in found.zeros_hz) \
        - sum(numpy.angle(omega - 2 * math.pi * pole) for pole in found.poles_hz)
    print(f"phase margin from the response {found.pm_deg:.4f} deg, from the roots {180 + math.degrees(phase):.4f} deg")
    assert 180 + math.degrees(phase) == pytest.approx(found.pm_deg, abs=1e-6)


def test_mirror_pole_brings_its_zero_at_twice_its_frequency():
    found = prediction.predict(DESIGN, 0.9426e-12, 725.6e3)
    print(f"zeros {found.zeros_hz}")
    assert any(zero.real == pytest.approx(-2 * DESIGN.mirror_pole, rel=1e-6) for zero in found.zeros_hz)
    assert any(pole.real == pytest.approx(-DESIGN.mirror_pole, rel=1e-6) for pole in found.poles_hz)


# ---------------------------------------------------------------- the figures


def test_dc_gain_is_the_product_of_the_stages():
    found = prediction.predict(FAR, FAR_CC, FAR_RC)
    expected = FAR.gm1 * FAR.ro1 * FAR.gm2 * FAR.ro2
    print(f"gain {found.gain:.6g} against {expected:.6g}")
    assert found.gain == pytest.approx(expected, rel=1e-9)


def test_gbw_is_the_asymptote_and_lies_above_the_crossing_where_p2_is_near():
    far = prediction.predict(FAR, FAR_CC, FAR_RC)
    near = prediction.predict(DESIGN, 0.9426e-12, 725.6e3)
    print(f"far: GBW {far.gbw_hz:.1f} Hz, gm1/(2 pi C_c) {equations.gbw(FAR.gm1, FAR_CC):.1f} Hz; "
          f"near: GBW {near.gbw_hz:.1f} Hz, UGF {near.ugf_hz:.1f} Hz")
    assert far.gbw_hz == pytest.approx(equations.gbw(FAR.gm1, FAR_CC), rel=0.005)
    assert near.gbw_hz == pytest.approx(equations.gbw(DESIGN.gm1, 0.9426e-12), rel=0.01)
    assert 1.10 < near.gbw_hz / near.ugf_hz < 1.35


def test_plan_values_of_finding_o3():
    ideal = prediction.predict(PLAN, 0.94e-12, 0.73e6)
    divided = prediction.predict(PLAN_DIVIDER, 0.94e-12, 0.73e6)
    print(f"ideal QFG {ideal.pm_deg:.2f} deg, with the divider {divided.pm_deg:.2f} deg (the review gives 63 and 46)")
    assert ideal.pm_deg == pytest.approx(63, abs=0.5) and divided.pm_deg == pytest.approx(46, abs=0.5)


def test_passive_corner_scales_the_drawn_values():
    low = replace(DESIGN, cc_scale=0.88, rc_scale=0.9, name="low passives")
    print("C_c 12 % and R_c 10 % low against the same values drawn that way")
    assert prediction.predict(low, 1e-12, 7e5).pm_deg == pytest.approx(prediction.predict(DESIGN, 0.88e-12, 6.3e5).pm_deg, abs=1e-9)


# ---------------------------------------------------------------- limits and bad input


def test_gain_below_unity_is_refused():
    weak = replace(FAR, ro1=100, name="weak")
    print("a DC gain under 1")
    with pytest.raises(PredictionError, match="never crosses unity"):
        prediction.predict(weak, FAR_CC, FAR_RC)


def slope_limit():
    """The r_o1 at which the slope at 1 kHz departs from -20 dB per decade by exactly the tolerance."""
    def departure(ro1):
        return abs(prediction.gain_bandwidth(replace(FAR, ro1=ro1), FAR_CC, FAR_RC)[1] + 20) - prediction.SLOPE_TOLERANCE

    lower, upper = 1e4, 1e8
    assert departure(lower) > 0 > departure(upper)
    for _ in range(60):
        middle = math.sqrt(lower * upper)
        lower, upper = (middle, upper) if departure(middle) > 0 else (lower, middle)
    return upper


def test_sweep_that_starts_above_the_crossing_is_refused(monkeypatch):
    print("a frequency range that starts where |A| is already below unity")
    monkeypatch.setattr(prediction, "frequency_range", lambda *arguments: (1e7, 1e10))
    with pytest.raises(PredictionError, match="below unity already"):
        prediction.unity_gain(FAR, FAR_CC, FAR_RC)


@pytest.mark.parametrize("factor, refused", [(1.02, False), (0.98, True)])
def test_gbw_refused_just_past_the_slope_limit(factor, refused):
    stage = replace(FAR, ro1=slope_limit() * factor, name=f"{factor} of the slope limit")
    print(f"{stage.name}: r_o1 {stage.ro1:.4g} Ohm, slope {prediction.gain_bandwidth(stage, FAR_CC, FAR_RC)[1]:.3f} dB per decade")
    if refused:
        with pytest.raises(PredictionError, match="per decade"):
            prediction.predict(stage, FAR_CC, FAR_RC)
    else:
        assert abs(prediction.predict(stage, FAR_CC, FAR_RC).slope_db_decade + 20) <= prediction.SLOPE_TOLERANCE


@pytest.mark.parametrize("field", ["gm1", "ro1", "ca", "gm2", "ro2", "cl", "mirror_pole", "cc_scale", "rc_scale"])
@pytest.mark.parametrize("bad", [0, -1.0, math.nan, math.inf, "1e-6"])
def test_zero_negative_or_garbled_stage_value_is_refused(field, bad):
    print(f"{field} = {bad!r}")
    with pytest.raises(PredictionError, match=field):
        replace(DESIGN, **{field: bad})


@pytest.mark.parametrize("cc, rc", [(0, 1e5), (1e-12, 0), (-1e-12, 1e5), (math.nan, 1e5), (1e-12, "1e5")])
def test_zero_negative_or_garbled_passive_is_refused(cc, rc):
    print(f"C_c {cc!r}, R_c {rc!r}")
    with pytest.raises(equations.EquationError):
        prediction.predict(DESIGN, cc, rc)


# ---------------------------------------------------------------- worst corner and the solver


SLOW = replace(DESIGN, gm2=11e-6, name="slow second stage")


@pytest.mark.parametrize("order", [[DESIGN, SLOW], [SLOW, DESIGN]], ids=["design_first", "slow_first"])
def test_worst_is_the_lowest_margin_in_either_order(order):
    found = [prediction.predict(stage, 1e-12, 7e5) for stage in order]
    print(", ".join(f"{item.name} {item.pm_deg:.2f} deg" for item in found))
    assert prediction.worst(found).name == "slow second stage"


def test_worst_of_nothing_is_refused():
    with pytest.raises(PredictionError):
        prediction.worst([])


def test_solver_meets_the_target_with_the_least_c_c():
    cc, rc, found = prediction.solve([DESIGN], 60)
    print(f"C_c {cc * 1e12:.4f} pF, R_c {rc / 1e3:.1f} kOhm, phase margin {found[0].pm_deg:.3f} deg")
    assert 60 <= found[0].pm_deg < 60.01
    assert rc == pytest.approx(equations.mcpzc_resistor(DESIGN.gm2, DESIGN.cl, cc))
    smaller = 0.995 * cc
    assert prediction.predict(DESIGN, smaller, equations.mcpzc_resistor(DESIGN.gm2, DESIGN.cl, smaller)).pm_deg < 60


@pytest.mark.parametrize("order", [[DESIGN, SLOW], [SLOW, DESIGN]], ids=["design_first", "slow_first"])
def test_solver_holds_the_worst_stage_in_either_order(order):
    cc, rc, found = prediction.solve(order, 60, nominal=DESIGN)
    print(f"C_c {cc * 1e12:.4f} pF: " + ", ".join(f"{item.name} {item.pm_deg:.2f} deg" for item in found))
    assert prediction.worst(found).name == "slow second stage"
    assert 60 <= min(item.pm_deg for item in found) < 60.01
    assert rc == pytest.approx(equations.mcpzc_resistor(DESIGN.gm2, DESIGN.cl, cc))


def test_unreachable_target_is_refused():
    print("a target of 95 deg at the design point")
    with pytest.raises(PredictionError, match="out of reach"):
        prediction.solve([DESIGN], 95)


@pytest.mark.parametrize("target", [0, -5, math.nan, "60"])
def test_bad_target_is_refused(target):
    print(f"target {target!r}")
    with pytest.raises(equations.EquationError):
        prediction.solve([DESIGN], target)


def test_solver_without_stages_is_refused():
    with pytest.raises(PredictionError):
        prediction.solve([], 60)
