"""Corner picks of the sizer"""

import dataclasses
import math

import pytest

from trisub import spice
from trisub.sizing import compensation, writers
from trisub.sizing.corners import Corner
from trisub.sizing.passives import Passives


@dataclasses.dataclass
class Report:
    corner: Corner
    ranges: dict


def report(name, vdd, temp, tail, sink1, sink2):
    return Report(Corner(name, "tt", temp, vdd), {"itail": tail, "isink1": sink1, "isink2": sink2})


FIRST = report("tt27_1v20", 1.2, 27, (0.60, 1.05), (0.10, 0.13), (0.10, 0.13))
SECOND = report("ffm40_1v08", 1.08, -40, (0.45, 0.96), (0.07, 0.11), (0.075, 0.10))


@pytest.mark.parametrize("reports", [[FIRST, SECOND], [SECOND, FIRST]])
def test_mirror_ranges_take_the_union_in_either_order(reports):
    print(f"ranges from {[entry.corner.name for entry in reports]}")
    found = writers.mirror_ranges(reports)
    print(found)
    cold = spice.thermal_voltage(-40)
    assert found["tail_low"] == pytest.approx(0.45)
    assert found["tail_margin"] == pytest.approx(0.12)
    assert found["sink_low"] == pytest.approx(math.floor(0.07 / cold * 10) / 10)
    assert found["sink_high"] == pytest.approx(math.ceil(max(0.13 / spice.thermal_voltage(27), 0.11 / cold) * 10) / 10)


def test_mirror_ranges_round_outward():
    print("a tail low end of 0.4349 V rounds down to 0.43 V, a margin of 0.1301 V to 0.13 V")
    found = writers.mirror_ranges([report("tt27_1v20", 1.2, 27, (0.4349, 1.2 - 0.1301), (0.1, 0.12), (0.1, 0.12))])
    assert found["tail_low"] == pytest.approx(0.43) and found["tail_margin"] == pytest.approx(0.13)


def test_mirror_ranges_refuse_no_reports_and_a_tail_at_the_rail():
    print("no corner reports, and a tail node that reaches vdd")
    with pytest.raises(writers.SizingError):
        writers.mirror_ranges([])
    with pytest.raises(writers.SizingError):
        writers.mirror_ranges([report("tt27_1v20", 1.2, 27, (0.5, 1.2), (0.1, 0.12), (0.1, 0.12))])


def test_bench_text_sets_each_range_once():
    print("the mirror bench's range lines are replaced, and a missing or doubled line is refused")
    text = "set tail_low = 0.1\nset tail_margin = 0.1\nset sink_low = 4\nset sink_high = 6.5\n"
    ranges = {"tail_low": 0.43, "tail_margin": 0.13, "sink_low": 3.4, "sink_high": 5.3}
    assert writers.bench_text(text, ranges) == "set tail_low = 0.43\nset tail_margin = 0.13\nset sink_low = 3.4\nset sink_high = 5.3\n"
    with pytest.raises(writers.SizingError, match="0 times"):
        writers.bench_text(text.replace("set sink_high = 6.5\n", ""), ranges)
    with pytest.raises(writers.SizingError, match="2 times"):
        writers.bench_text(text + "set tail_low = 0.2\n", ranges)


class Point:
    def __init__(self, gate, drain):
        quiet = {"cgg": 0.0, "cdd": 0.0, "cgso": 0.0, "cgdo": 0.0, "cgbo": 0.0, "capbd": 0.0}
        self.devices = {"M10": dict(quiet, cgg=gate), "MQ1": dict(quiet, cdd=drain)}


def passives(kind, area):
    return Passives(kind, 27.0, area, 0.0, 7000.0, 0.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_qfg_capacitance_takes_the_worst_corner_in_either_order(order, monkeypatch):
    print(f"C_QFG for k = 0.85 over two corners listed {order}")
    corners = {"a": Corner("a", "tt", 27, 1.2, "typ"), "b": Corner("b", "ss", 85, 1.08, "low")}
    points = {"a": Point(0.5e-12, 0.0), "b": Point(0.6e-12, 0.0)}
    table = {("typ", 27): passives("typ", 2e-15), ("low", 85): passives("low", 1.8e-15)}
    targets = type("Targets", (), {"compensation": {"qfg_divider": 0.85}})()
    found = compensation.qfg_capacitance(targets, points, [corners[name] for name in order], table)
    wanted = 0.85 / 0.15 * 0.6e-12 * 2e-15 / 1.8e-15
    print(f"{found * 1e12:.4f} pF against {wanted * 1e12:.4f} pF")
    assert found == pytest.approx(wanted)
