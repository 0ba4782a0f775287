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


def deck(cell, gate, process, temp):
    """MTP's drain current at itail, with its gate held at the given voltage or fed from the 50 nA reference."""
    reference = f"vref ibias 0 {gate!r}" if gate is not None else "iref ibias 0 50n"
    return f"""* MTP drain current
{spice.header(process, temp, VDD)}.include {cell}
x1 vdd 0 ibias itail isink1 isink2 vbn vcn vcp vsw ota_mirrors
vsupply vdd 0 {{vdd}}
{reference}
vtail itail 0 {VDD / 2 + 0.25!r}
vsink1 isink1 0 {5 * 8.617333e-5 * (temp + 273.15)!r}
vsink2 isink2 0 {5 * 8.617333e-5 * (temp + 273.15)!r}
.control
op
let drain = i(vtail)
let gate = v(ibias)
echo drain_a = $&drain
echo gate_v = $&gate
quit
.endc
.end
"""


def operating_point(cell, folder, process, temp, gate=None):
    figures = spice.figures(spice.run(deck(cell, gate, process, temp), folder, "op"))
    return figures["drain_a"], figures["gate_v"]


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


@pytest.mark.parametrize("process, temp", CORNERS)
def test_mtp_schematic_against_layout(netlists, tmp_path, process, temp):
    schematic, extracted = netlists

    # Take MTP's gate voltage from the schematic with the 50 nA reference, then hold it for both
    _, gate = operating_point(schematic, tmp_path / "reference", process, temp)
    print(f"{process} {temp} C: gate of MTP held at {gate:.5f} V")
    drawn, _ = operating_point(schematic, tmp_path / "schematic", process, temp, gate)
    laid, held = operating_point(extracted, tmp_path / "extracted", process, temp, gate)
    assert held == pytest.approx(gate, abs=1e-6)
    print(f"MTP drain current: schematic {drawn * 1e9:.3f} nA, extracted {laid * 1e9:.3f} nA")
    assert drawn > 150e-9, "MTP carries far less than its 200 nA; the bias is wrong"
    assert laid == pytest.approx(drawn, rel=0.01)
