"""Operating-point checks of the sizer"""

import math

import numpy
import pytest

from trisub.sizing import checks


def test_saturation_just_under_and_at_the_limit():
    print("V_SD 1 mV under the saturation voltage fails, at it holds")
    under = checks.saturation("tt27_1v20", "M8", [0.300, 0.199, 0.250], 0.200)
    exact = checks.saturation("tt27_1v20", "M8", [0.300, 0.200, 0.250], 0.200)
    print(under, exact)
    assert not under.holds and under.margin == pytest.approx(-0.001)
    assert exact.holds


def test_saturation_carries_the_mismatch_margin():
    print("a V_SD that clears the saturation voltage but not the mismatch margin fails")
    found = checks.saturation("ss85_1v08", "M8", [0.215], 0.200, margin=0.016)
    assert not found.holds and found.limit == pytest.approx(0.216)


@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_qfg_offset_just_past_the_limit_fails(offset):
    print(f"V(qfg) - V_BN of {offset * 1e3:.1f} mV against 20 mV")
    assert not checks.qfg_offset("tt27_1v20", offset, 0.020).holds


@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_qfg_offset_inside_the_limit_holds(offset):
    print(f"V(qfg) - V_BN of {offset * 1e3:.1f} mV against 20 mV")
    assert checks.qfg_offset("tt27_1v20", offset, 0.020).holds


def test_supply_current_just_past_the_limit_fails():
    print("1350.1 nA against 1350 nA fails, 1349.9 nA holds")
    inputs = [0.3, 0.6, 0.9]
    assert not checks.supply_current("ffm40_1v32", [1.0e-6, 1.3501e-6, 1.2e-6], inputs, 1350)[0].holds
    assert checks.supply_current("ffm40_1v32", [1.0e-6, 1.3499e-6, 1.2e-6], inputs, 1350)[0].holds


@pytest.mark.parametrize("currents, place", [([1.3e-6, 1.0e-6, 0.9e-6], 0.3), ([0.9e-6, 1.0e-6, 1.3e-6], 0.9)])
def test_supply_current_takes_the_worst_common_mode_in_either_order(currents, place):
    print(f"worst common mode of {currents}")
    found, worst = checks.supply_current("tt27_1v20", currents, [0.3, 0.6, 0.9], 1350)
    assert found.value == pytest.approx(1300) and worst == pytest.approx(place)


@pytest.mark.parametrize("values, least", [([0.3, 0.1, 0.2], 0.1), ([0.1, 0.3, 0.2], 0.1), ([0.3, 0.2, 0.1], 0.1)])
def test_saturation_takes_the_least_v_sd_in_any_order(values, least):
    print(f"least V_SD of {values}")
    assert checks.saturation("tt27_1v20", "M7", values, 0.05).value == pytest.approx(least)


@pytest.mark.parametrize("bad", [[], [0.2, math.nan], [math.inf]])
def test_garbled_sweep_fails(bad):
    print(f"a sweep of {bad} must be refused")
    with pytest.raises(checks.CheckError):
        checks.saturation("tt27_1v20", "M7", bad, 0.1)
    with pytest.raises(checks.CheckError):
        checks.supply_current("tt27_1v20", bad, bad, 1350)


def test_sweep_of_unequal_length_fails():
    print("a supply current sweep that is shorter than its input")
    with pytest.raises(checks.CheckError, match="2 values for 3 inputs"):
        checks.supply_current("tt27_1v20", [1e-6, 1e-6], [0.3, 0.6, 0.9], 1350)


def test_rising_slew_just_under_the_limit_fails():
    print("200 nA into 6.99 pF is just under 28.6 mV/us; the limit 28.6 mV/us")
    limit = 200e-9 / 7e-12
    assert not checks.rising_slew("tt27_1v20", 200e-9, 5e-12, 2.0001e-12, limit).holds
    assert checks.rising_slew("tt27_1v20", 200e-9, 5e-12, 1.9999e-12, limit).holds
    with pytest.raises(checks.CheckError):
        checks.rising_slew("tt27_1v20", 200e-9, 0.0, 2e-12, limit)


def test_headroom_just_past_the_limit():
    print("V_SG9 of 0.449 V against 0.2 + 0.2 + 0.05 V fails, 0.451 V holds")
    assert not checks.headroom("fs27_1v08", 0.449, 0.2, 0.2, 0.05).holds
    assert checks.headroom("fs27_1v08", 0.451, 0.2, 0.2, 0.05).holds


def test_handover_is_interpolated():
    print("the switch reaches half the tail between 0.60 V and 0.61 V")
    inputs = numpy.array([0.58, 0.59, 0.60, 0.61, 0.62])
    share = numpy.array([0.1, 0.3, 0.4, 0.6, 0.9]) * 200e-9
    assert checks.handover(inputs, share, 200e-9) == pytest.approx(0.605)


@pytest.mark.parametrize("share", [[0.6, 0.7, 0.9], [0.1, 0.2, 0.4]])
def test_handover_outside_the_sweep_sets_no_bound(share):
    print(f"a switch share of {share} hands over outside the sweep, so the sine never crosses it")
    midpoint = checks.handover([0.3, 0.6, 0.9], numpy.array(share) * 200e-9, 200e-9)
    assert midpoint is None
    assert checks.offset_step_bound(midpoint, 0.6, 0.3) == math.inf


def test_handover_of_a_garbled_sweep_fails():
    print("a switch current with a nan, and one shorter than the input")
    with pytest.raises(checks.CheckError):
        checks.handover([0.3, 0.6, 0.9], [0.0, math.nan, 2e-7], 200e-9)
    with pytest.raises(checks.CheckError):
        checks.handover([0.3, 0.6, 0.9], [0.0, 2e-7], 200e-9)


def test_offset_step_bound_against_hand_calculation():
    print("a centred step: the third harmonic 2/(3 pi) and the fifth 2/(5 pi), so 0.3 mV / 0.2475 = 1.2123 mV")
    hand = 1e-3 * 0.3 / math.hypot(2 / (3 * math.pi), 2 / (5 * math.pi))
    assert checks.offset_step_bound(0.6, 0.6, 0.3) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(1.2123e-3, rel=1e-4)


def test_offset_step_bound_falls_off_centre_in_either_direction():
    print("a step 0.2 V off the centre, above and below, allows less than a centred one")
    centred = checks.offset_step_bound(0.6, 0.6, 0.3)
    above = checks.offset_step_bound(0.8, 0.6, 0.3)
    below = checks.offset_step_bound(0.4, 0.6, 0.3)
    print(f"centred {centred * 1e3:.3f} mV, above {above * 1e3:.3f} mV, below {below * 1e3:.3f} mV")
    assert above < centred and below < centred
    assert above == pytest.approx(below)


def test_offset_step_at_the_sine_edge_sets_no_bound():
    print("a hand-over at or beyond the sine's peak is never crossed, so THD sets no bound on the step")
    assert checks.offset_step_bound(0.95, 0.6, 0.3) == math.inf
    assert checks.offset_step_bound(0.2999, 0.6, 0.3) == math.inf
    assert checks.offset_step_bound(0.3001, 0.6, 0.3) < math.inf


def test_harmonics_against_a_numerical_fourier_series():
    print("a step at 0.3 of the amplitude, its harmonics from a 4096-point FFT of the rectangular wave")
    angle = 2 * math.pi * numpy.arange(4096) / 4096
    wave = (numpy.sin(angle) > 0.3).astype(float)
    spectrum = numpy.abs(numpy.fft.rfft(wave)) * 2 / wave.size
    for order, value in zip(checks.HARMONICS, checks.step_harmonics(0.3)):
        print(f"harmonic {order}: {value:.5f} against {spectrum[order]:.5f}")
        assert value == pytest.approx(spectrum[order], abs=2e-3)
