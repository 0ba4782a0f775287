"""Finger form of a multi-finger device"""

import subprocess
import time

import pytest

from trisub import bench, spice
from trisub.design import ROOT

SCHEMATIC = ROOT / "build" / "netlist" / "ota_mirrors.spice"
LAYOUT = ROOT / "build" / "layout" / "ota_mirrors.gds"
EXTRACTED = ROOT / "build" / "extracted" / "ota_mirrors.spice"
VDD = 1.2

# The device written with nf took another model bin than its single fingers at these process corners
CORNERS = [("tt", 27), ("ss", 85), ("ff", -40), ("sf", 27), ("fs", 27)]


def deck(cell, settings, gate, process, temp):
    """MTP's drain current at itail, with its gate held at the given voltage or fed from the bench's reference."""
    if gate is None:
        source, hold = f"iref ibias 0 {settings['reference']!r}", ""
    else:
        source, hold = f"vref ibias 0 {gate!r}", "let hold = i(vref)\necho hold_a = $&hold\n"
    sink = settings["sink_nominal"] * spice.thermal_voltage(temp)
    return f"""* MTP drain current
{spice.header(process, temp, VDD)}.include {cell}
x1 vdd 0 ibias itail isink1 isink2 vbn vcn vcp vsw ota_mirrors
vsupply vdd 0 {{vdd}}
{source}
vtail itail 0 {VDD / 2 + settings['tail_offset']!r}
vsink1 isink1 0 {sink!r}
vsink2 isink2 0 {sink!r}
.control
op
let drain = i(vtail)
let gate = v(ibias)
echo drain_a = $&drain
echo gate_v = $&gate
{hold}quit
.endc
.end
"""


def operating_point(cell, settings, folder, process, temp, gate=None):
    """MTP's drain current, its gate voltage and, with the gate held, the current of the holding source."""
    figures = spice.figures(spice.run(deck(cell, settings, gate, process, temp), folder, "op"))
    return figures["drain_a"], figures["gate_v"], figures["hold_a"] if gate is not None else None


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The schematic netlist and a fresh extraction of the layout, with their top .subckt lines."""
    folder = tmp_path_factory.mktemp("finger_form")
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlist"
    assert LAYOUT.is_file(), f"{LAYOUT} is missing: run make layout"

    # Extract the layout afresh
    print("extracting ota_mirrors with signoff extract")
    started = time.time()
    done = subprocess.run(["signoff", "extract", "signoff/ota.toml", "ota_mirrors"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout[-2000:] + done.stderr[-2000:])
    assert done.returncode == 0, "signoff extract failed"
    assert EXTRACTED.is_file() and EXTRACTED.stat().st_mtime >= started - 1, f"signoff extract wrote no fresh {EXTRACTED}"

    # Restore the top .subckt lines of both netlists
    schematic = folder / "schematic.spice"
    schematic.write_text(bench.cell_netlist(SCHEMATIC))
    extracted = folder / "extracted.spice"
    extracted.write_text(bench.cell_netlist(EXTRACTED))
    return schematic, extracted


@pytest.fixture(scope="module")
def settings():
    return bench.mirror_settings()


@pytest.mark.parametrize("process, temp", CORNERS)
def test_mtp_schematic_against_layout(netlists, settings, tmp_path, process, temp):
    schematic, extracted = netlists
    reference = settings["reference"]
    target = settings["tail_ratio"] * reference

    # Take MTP's gate voltage from the schematic with the bench's reference, then hold it for both
    _, gate, _ = operating_point(schematic, settings, tmp_path / "reference", process, temp)
    print(f"{process} {temp} C: gate of MTP held at {gate:.5f} V")
    drawn, _, drawn_hold = operating_point(schematic, settings, tmp_path / "schematic", process, temp, gate)
    laid, _, laid_hold = operating_point(extracted, settings, tmp_path / "extracted", process, temp, gate)
    print(f"holding source: schematic {drawn_hold * 1e9:.3f} nA, extracted {laid_hold * 1e9:.3f} nA")
    print(f"MTP drain current: schematic {drawn * 1e9:.3f} nA, extracted {laid * 1e9:.3f} nA")

    # The held gate must restore the reference's operating point, and reach the diode MB1 in the layout too
    assert drawn_hold == pytest.approx(reference, rel=1e-3), "the held gate is not the reference's operating point"
    assert laid_hold == pytest.approx(reference, rel=0.01), "the held voltage does not bias MB1 in the extracted netlist"
    assert abs(drawn / target - 1) < 0.25, "MTP carries far from its target; the bias is wrong"
    assert laid == pytest.approx(drawn, rel=0.01)
