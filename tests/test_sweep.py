"""Mirror sweep figures"""

import numpy
import pytest

from trisub import bench, spice, sweep

VOLTS = numpy.array([0.1, 0.2, 0.3, 0.4, 0.5])


def test_worst_error_takes_the_larger_in_either_order():
    print("worst error: a low point first, then a high point first")
    low_first = numpy.array([0.90, 1.0, 1.0, 1.0, 1.05]) * 200e-9
    high_first = numpy.array([1.05, 1.0, 1.0, 1.0, 0.90]) * 200e-9
    assert sweep.worst_error(VOLTS, low_first, 200e-9, 0.1, 0.5) == pytest.approx((10.0, 0.1))
    assert sweep.worst_error(VOLTS, high_first, 200e-9, 0.1, 0.5) == pytest.approx((10.0, 0.5))


def test_worst_error_keeps_to_its_range():
    print("worst error: a point just past the range is left out")
    amps = numpy.array([0.5, 1.0, 1.01, 1.0, 0.5]) * 150e-9
    error, place = sweep.worst_error(VOLTS, amps, 150e-9, 0.2, 0.4)
    assert error == pytest.approx(1.0)
    assert place == pytest.approx(0.3)


def test_worst_error_fails_on_an_empty_range():
    print("worst error: no point in the range")
    with pytest.raises(ValueError):
        sweep.worst_error(VOLTS, VOLTS * 1e-6, 1e-6, 0.6, 0.7)


def test_sweep_fails_without_a_netlist(tmp_path):
    print("sweep: a missing netlist fails")
    with pytest.raises(bench.BenchError):
        sweep.sweep(netlist=tmp_path / "missing.spice", folder=tmp_path)


def test_sweep_fails_without_a_bench_deck(tmp_path):
    print("sweep: a missing mirror bench deck fails")
    with pytest.raises(bench.BenchError, match="no bench deck"):
        sweep.sweep(bench_deck=tmp_path / "mirror.spice", folder=tmp_path)


def test_thermal_voltage():
    print("thermal voltage: 25.852 mV at 300 K, zero at 0 K")
    assert spice.thermal_voltage(300 - 273.15) == pytest.approx(25.852e-3, rel=1e-4)
    assert spice.thermal_voltage(-273.15) == 0


def test_sweep_matches_the_committed_record():
    print("sweep: the tt figures at nominal against doc/mirrors_sweep.txt")
    figures = sweep.sweep()[0]
    recorded = spice.figures(sweep.REPORT.read_text().split("[cascoded tail]")[0])
    for name in ("idd_na", "itail_na", "isink1_na", "vbn_v", "vcn_v", "vcp_v", "vsw_v"):
        assert figures[name] == pytest.approx(recorded[name], rel=2e-3), name
