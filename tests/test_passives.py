"""MIM capacitor and poly resistor tests"""

import math
import re

import pytest

from trisub import spice
from trisub.sizing import passives
from trisub.sizing.passives import PassiveError

# Densities of the fit cases, near the kit's typical values
AREA = 2.0e-15
PERIMETER = 1.5e-16
PER_LENGTH = 7400.0
ENDS = -210.0

TYPICAL = passives.Passives("typ", 27.0, AREA, PERIMETER, PER_LENGTH, ENDS)

# Limits of the characterised values against the kit's own parameters
AREA_TOLERANCE = 0.05
PER_LENGTH_TOLERANCE = 0.10

# Effective width of the 0.35 um xhigh poly body, w - 0.056 um by the resistor's subcircuit
XHIGH_WIDTH = 0.35 - 0.056


def made(area=AREA, perimeter=PERIMETER, per_length=PER_LENGTH, ends=ENDS):
    """The two capacitances and two resistances that the fit's plates and lengths give at some densities."""
    capacitances = [area * side * side + 4 * perimeter * side for side in passives.PLATES]
    resistances = [per_length * length + ends for length in passives.LENGTHS]
    return capacitances, resistances


def kit_parameter(file, name):
    path = spice.pdk_root() / "sky130A/libs.tech/combined/continuous" / file
    found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*({spice.NUMBER})", path.read_text())
    assert found, f"{path} has no parameter {name}"
    return float(found.group(1))


# ---------------------------------------------------------------- fit


@pytest.mark.parametrize("ends", [ENDS, 250.0])
def test_fit_gives_back_the_densities(ends):
    capacitances, resistances = made(ends=ends)
    print(f"fitting {capacitances} F and {resistances} Ohm")
    found = passives.fit("typ", 27, capacitances, resistances)
    print(found)
    assert found.area == pytest.approx(AREA, rel=1e-12)
    assert found.perimeter == pytest.approx(PERIMETER, rel=1e-9)
    assert found.per_length == pytest.approx(PER_LENGTH, rel=1e-12)
    assert found.ends == pytest.approx(ends, rel=1e-9)
    assert (found.kind, found.temp) == ("typ", 27.0)


def replaced(values, index, value):
    values = list(values)
    values[index] = value
    return values


CAPACITANCES, RESISTANCES = made()


@pytest.mark.parametrize("capacitances, resistances", [
    (replaced(CAPACITANCES, 0, math.nan), RESISTANCES),
    (replaced(CAPACITANCES, 1, 0.0), RESISTANCES),
    (replaced(CAPACITANCES, 0, -CAPACITANCES[0]), RESISTANCES),
    (CAPACITANCES, replaced(RESISTANCES, 1, math.nan)),
    (CAPACITANCES, replaced(RESISTANCES, 0, 0.0)),
    (CAPACITANCES, replaced(RESISTANCES, 1, -RESISTANCES[1])),
    (CAPACITANCES, replaced(RESISTANCES, 0, math.inf)),
    (CAPACITANCES[:1], RESISTANCES),
    (CAPACITANCES, RESISTANCES[1:]),
])
def test_fit_refuses_bad_values(capacitances, resistances):
    print(f"fitting {capacitances} F and {resistances} Ohm")
    with pytest.raises(PassiveError, match="not four positive values"):
        passives.fit("typ", 27, capacitances, resistances)


def test_fit_refuses_three_capacitances_and_one_resistance():
    print("fitting three capacitances and one resistance")
    with pytest.raises(PassiveError):
        passives.fit("typ", 27, [*CAPACITANCES, CAPACITANCES[1]], RESISTANCES[:1])


@pytest.mark.parametrize("capacitances, resistances", [
    (CAPACITANCES[::-1], RESISTANCES),
    (CAPACITANCES, RESISTANCES[::-1]),
])
def test_fit_refuses_swapped_values(capacitances, resistances):
    print(f"fitting {capacitances} F and {resistances} Ohm, one pair swapped")
    with pytest.raises(PassiveError, match="density that is not positive"):
        passives.fit("typ", 27, capacitances, resistances)


# ---------------------------------------------------------------- drawn sizes


@pytest.mark.parametrize("capacitance", [0.05e-12, 1.0e-12, 3.217e-12, 12.0e-12])
def test_plate_gives_back_the_capacitance(capacitance):
    side = passives.plate(TYPICAL, capacitance)
    drawn = TYPICAL.capacitance(side, side)
    print(f"{capacitance * 1e12:.4f} pF: plate {side:.2f} um, {drawn * 1e12:.4f} pF drawn")
    assert side == pytest.approx(round(side / passives.GRID) * passives.GRID, abs=1e-9)
    half = passives.GRID / 2
    assert TYPICAL.capacitance(side - half, side - half) <= capacitance <= TYPICAL.capacitance(side + half, side + half)


@pytest.mark.parametrize("resistance", [0.1e6, 1.0e6, 2.345e6, 14.0e6])
def test_length_gives_back_the_resistance(resistance):
    drawn = passives.length(TYPICAL, resistance)
    print(f"{resistance / 1e6:.4f} MOhm: {drawn:.2f} um, {TYPICAL.resistance(drawn) / 1e6:.5f} MOhm drawn")
    assert drawn == pytest.approx(round(drawn / passives.GRID) * passives.GRID, abs=1e-9)
    half = passives.GRID / 2
    assert TYPICAL.resistance(drawn - half) <= resistance <= TYPICAL.resistance(drawn + half)


@pytest.mark.parametrize("side, holds", [(1.99, False), (2.0, True), (100.0, True), (100.01, False)])
def test_plate_just_past_its_range(side, holds):
    capacitance = TYPICAL.capacitance(side, side)
    print(f"{capacitance * 1e12:.5f} pF needs a plate of {side:g} um")
    if holds:
        assert passives.plate(TYPICAL, capacitance) == pytest.approx(side)
    else:
        with pytest.raises(PassiveError, match="outside 2 to 100 um"):
            passives.plate(TYPICAL, capacitance)


@pytest.mark.parametrize("drawn, holds", [(0.99, False), (1.0, True), (2000.0, True), (2000.01, False)])
def test_length_just_past_its_range(drawn, holds):
    resistance = TYPICAL.resistance(drawn)
    print(f"{resistance / 1e6:.5f} MOhm needs {drawn:g} um of poly")
    if holds:
        assert passives.length(TYPICAL, resistance) == pytest.approx(drawn)
    else:
        with pytest.raises(PassiveError, match="outside 1 to 2000 um"):
            passives.length(TYPICAL, resistance)


@pytest.mark.parametrize("capacitance", [0.0, -1e-12, math.nan])
def test_bad_capacitance_is_refused(capacitance):
    print(f"a plate for {capacitance} F")
    with pytest.raises(PassiveError, match="cannot be drawn"):
        passives.plate(TYPICAL, capacitance)


@pytest.mark.parametrize("resistance", [249.0, 250.0, math.nan])
def test_resistance_under_the_ends_is_refused(resistance):
    own = passives.Passives("typ", 27.0, AREA, PERIMETER, PER_LENGTH, 250.0)
    print(f"a length for {resistance} Ohm with ends of 250 Ohm")
    with pytest.raises(PassiveError, match="under the ends' own"):
        passives.length(own, resistance)


# ---------------------------------------------------------------- against the kit


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    print("characterising the MIM capacitor and the xhigh poly resistor, two ngspice runs at a time")
    return passives.characterise(folder, workers=2)


def test_typical_values_against_the_kit(characterised):
    typical = characterised["typ", 27]
    area = kit_parameter("parameters_cap_nom.spice", "sw_cap_mim_ca")
    rs = kit_parameter("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    per_length = rs / XHIGH_WIDTH
    print(f"MIM area density {typical.area * 1e15:.4f} fF/um^2 against the kit's {area * 1e15:g} fF/um^2, "
          f"difference {(typical.area / area - 1) * 100:.2f} %")
    print(f"xhigh poly {typical.per_length:.1f} Ohm/um against {rs:g} Ohm / {XHIGH_WIDTH:.3f} um = {per_length:.1f} Ohm/um, "
          f"difference {(typical.per_length / per_length - 1) * 100:.2f} %")
    assert typical.area == pytest.approx(area, rel=AREA_TOLERANCE)
    assert typical.per_length == pytest.approx(per_length, rel=PER_LENGTH_TOLERANCE)


def test_low_and_high_passives_bracket_the_typical(characterised):
    low, typical, high = (characterised[kind, 27] for kind in passives.KINDS)
    print(f"area {low.area * 1e15:.4f}, {typical.area * 1e15:.4f}, {high.area * 1e15:.4f} fF/um^2")
    print(f"per length {low.per_length:.1f}, {typical.per_length:.1f}, {high.per_length:.1f} Ohm/um")
    assert low.area < typical.area < high.area
    assert low.per_length < typical.per_length < high.per_length
