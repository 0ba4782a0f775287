"""Table rule tests"""

import math

import numpy
import pytest

from trisub import spice
from trisub.gmid import table
from trisub.gmid.grid import TableError
from trisub.sizing import rules
from trisub.sizing.rules import RuleError

MODEL = "pfet_01v8_lvt"
WIDTH, LENGTH = 1, 8
CURRENT = 100e-9
FRACTION = 0.98

# Limit of the table's saturation voltage against the simulated one
SATURATION_TOLERANCE = 0.010

# One finger in the form the tables were built with, its source and bulk at ground and its gate and drain below
FINGER = (f"xfinger d g 0 0 sky130_fd_pr__{MODEL} L={LENGTH} W={WIDTH} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
          "nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1")


@pytest.fixture(scope="module", autouse=True)
def tables():
    for device in ("pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt"):
        path = table.path_of(device, "tt", 27)
        assert path.is_file(), f"no table {path}: run make tables"


# ---------------------------------------------------------------- fingers


def test_current_under_half_a_finger_is_refused():
    print("0.49 of a finger rounds to none")
    with pytest.raises(RuleError, match="MSW: .*rounds to no finger, under the unit's least width"):
        rules.fingers_for(49e-9, 100e-9, "MSW")


def test_current_over_half_a_finger_gives_one():
    print("0.51 of a finger rounds to one")
    assert rules.fingers_for(51e-9, 100e-9, "MSW") == 1


@pytest.mark.parametrize("current, per_finger", [
    (math.nan, 100e-9), (0.0, 100e-9), (-100e-9, 100e-9), (math.inf, 100e-9),
    (100e-9, math.nan), (100e-9, 0.0), (100e-9, -100e-9), (100e-9, math.inf),
])
def test_bad_current_is_refused(current, per_finger):
    print(f"{current} A at {per_finger} A a finger")
    with pytest.raises(RuleError, match="M7: .* is not a size"):
        rules.fingers_for(current, per_finger, "M7")


# ---------------------------------------------------------------- current out of reach


@pytest.mark.parametrize("current, message", [
    (1e-3, "carries under .* even at V_GS"),
    (1e-20, "carries over .* already at V_GS"),
])
def test_current_out_of_the_tables_reach_is_refused(current, message):
    print(f"{MODEL} {WIDTH}/{LENGTH} at {current:g} A a finger")
    with pytest.raises(RuleError, match=message):
        rules.point_at_current(MODEL, "tt", 27, WIDTH, LENGTH, 0.4, current)


def test_current_just_inside_the_tables_reach_is_found():
    curve = table.load(MODEL, "tt", 27).curve(LENGTH, WIDTH, 0.4)
    least, greatest = curve.at_vgs(curve.vgs[0])["id"], curve.at_vgs(curve.vgs[-1])["id"]
    print(f"the table carries {least:.4g} A to {greatest:.4g} A a finger")
    for current in (least * 1.001, greatest * 0.999):
        found = rules.point_at_current(MODEL, "tt", 27, WIDTH, LENGTH, 0.4, current)
        assert found["id"] == pytest.approx(current, rel=1e-6)


def test_current_under_the_native_tables_reach_is_refused():
    print("nfet_03v3_nvt 0.42/0.9 at V_DS 0.01 V and 1e-20 A a finger")
    with pytest.raises(RuleError):
        rules.point_at_current("nfet_03v3_nvt", "tt", 27, 0.42, 0.9, 0.01, 1e-20)


@pytest.mark.parametrize("current", [math.nan, 0.0, -1e-9])
def test_bad_finger_current_is_refused(current):
    print(f"point at {current} A a finger")
    with pytest.raises(RuleError, match="cannot be looked up"):
        rules.point_at_current(MODEL, "tt", 27, WIDTH, LENGTH, 0.4, current)


# ---------------------------------------------------------------- saturation voltage


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.5, 1.5, math.nan])
def test_fraction_outside_zero_to_one_is_refused(fraction):
    print(f"saturation fraction {fraction}")
    with pytest.raises(RuleError, match="must lie between 0 and 1"):
        rules.saturation_voltage(MODEL, "tt", 27, WIDTH, LENGTH, CURRENT, fraction)


@pytest.mark.parametrize("fraction", [0.001, 0.999])
def test_fraction_just_inside_zero_to_one_is_taken(fraction):
    found = rules.saturation_voltage(MODEL, "tt", 27, WIDTH, LENGTH, CURRENT, fraction)
    print(f"saturation fraction {fraction}: {found * 1e3:.2f} mV")
    assert 0.01 <= found <= rules.SATURATED_VDS[0]


def simulate(folder, name, gate, drain, sweep):
    """One finger's drain current over a DC sweep, as (swept source's voltage, current)."""
    deck = f"""* one finger of {MODEL}
{spice.header('tt', 27)}vgate g 0 {gate}
vdrain d 0 {drain}
{FINGER}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
dc {sweep}
wrdata {name}.txt i(vdrain)
.endc
.end
"""
    spice.run(deck, folder, name)
    data = numpy.loadtxt(folder / f"{name}.txt", skiprows=1)
    return -data[:, 0], numpy.abs(data[:, 1])


def saturation_point(vsd, current, near, far, fraction):
    """Where the current is the fraction of the straight line through its values at near and far."""
    line = numpy.interp(near, vsd, current) + (numpy.interp(far, vsd, current) - numpy.interp(near, vsd, current)) \
        / (far - near) * (vsd - near)
    share = current / line
    index = int(numpy.flatnonzero(share >= fraction)[0])
    return float(numpy.interp(fraction, share[index - 1:index + 1], vsd[index - 1:index + 1]))


def test_saturation_voltage_against_simulation(tmp_path):
    folder = spice.prepare(tmp_path / "finger")

    # Find the gate voltage that gives the current at V_SD 0.4 V
    print(f"sweeping V_SG of one {MODEL} {WIDTH}/{LENGTH} finger at V_SD 0.4 V, tt 27 C")
    vsg, current = simulate(folder, "gate", 0, -0.4, "vgate 0 -0.8 -0.0005")
    gate = float(numpy.interp(math.log(CURRENT), numpy.log(current), vsg))

    # Sweep the drain at that gate voltage
    print(f"sweeping V_SD from 0.01 V to 0.6 V at V_SG {gate:.5f} V")
    vsd, current = simulate(folder, "drain", -gate, -0.01, "vdrain -0.01 -0.6 -0.001")
    at_near = float(numpy.interp(0.4, vsd, current))
    assert at_near == pytest.approx(CURRENT, rel=1e-3)
    simulated = saturation_point(vsd, current, 0.4, 0.6, FRACTION)

    found = rules.saturation_voltage(MODEL, "tt", 27, WIDTH, LENGTH, CURRENT, FRACTION)
    table_gate = rules.point_at_current(MODEL, "tt", 27, WIDTH, LENGTH, 0.4, CURRENT).vgs
    print(f"  V_SG {gate * 1e3:.2f} mV simulated, {table_gate * 1e3:.2f} mV from the table")
    print(f"  saturation voltage at {FRACTION:g} of the line: {simulated * 1e3:.2f} mV simulated, "
          f"{found * 1e3:.2f} mV from the table, difference {(found - simulated) * 1e3:.2f} mV")

    # Make sure the limit separates the faults it is meant to catch
    wrong = {"half": simulated / 2, "double": simulated * 2,
             "line through 0.2 V and 0.4 V": saturation_point(vsd, current, 0.2, 0.4, FRACTION)}
    for label, value in wrong.items():
        print(f"  {label}: {value * 1e3:.2f} mV")
        assert abs(value - simulated) > SATURATION_TOLERANCE, label
    assert found == pytest.approx(simulated, abs=SATURATION_TOLERANCE)


# ---------------------------------------------------------------- inversion level


def test_inversion_level_gives_the_gm_id_of_n_by_hand():
    vds, level = 0.6, 0.7
    curve = table.load(MODEL, "tt", 27).curve(LENGTH, WIDTH, vds)
    thermal = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    n = 1 / (thermal * float(numpy.nanmax(curve.values["gm"] / curve.values["id"])))
    wanted = level / (n * thermal)
    found = rules.level_gm_id(MODEL, "tt", 27, WIDTH, LENGTH, vds, level)
    print(f"{MODEL} {WIDTH}/{LENGTH} at level {level}: n {n:.4f} by hand, gm/ID {wanted:.4f} S/A by hand, {found:.4f} S/A from the rule")
    assert found == pytest.approx(wanted, rel=1e-3)

    # Size one finger at that gm/ID and read its gm/ID back from the table
    current = rules.finger_current(MODEL, "tt", 27, WIDTH, LENGTH, vds, found)
    back = rules.point_at_current(MODEL, "tt", 27, WIDTH, LENGTH, vds, current).gm_id
    print(f"one finger at {current * 1e9:.4g} nA reads {back:.4f} S/A")
    assert back == pytest.approx(wanted, rel=1e-2)


@pytest.mark.parametrize("level", [0.0, 1.0, -0.3, 1.2, math.nan])
def test_level_outside_zero_to_one_is_refused(level):
    print(f"inversion level {level}")
    with pytest.raises(RuleError, match="must lie between 0 and 1"):
        rules.level_gm_id(MODEL, "tt", 27, WIDTH, LENGTH, 0.6, level)


def test_level_just_under_one_is_taken():
    found = rules.level_gm_id(MODEL, "tt", 27, WIDTH, LENGTH, 0.6, 0.999)
    peak = table.load(MODEL, "tt", 27).curve(LENGTH, WIDTH, 0.6).maximum()[0]
    print(f"level 0.999 gives {found:.4f} S/A against the curve's maximum {peak:.4f} S/A")
    assert found == pytest.approx(0.999 * peak, rel=1e-9)


def test_level_of_a_device_without_its_table_is_refused():
    print("an inversion level at a length under the tables' least")
    with pytest.raises(RuleError, match="no slope factor"):
        rules.level_gm_id(MODEL, "tt", 27, WIDTH, 0.01, 0.6, 0.5)
