"""Table devices, corners and axes"""

import dataclasses

import numpy

from trisub.design import ROOT

TABLES = ROOT / "build" / "tables"

# Operating-point vectors, in the order the tables hold them
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "csb", "vth", "vdsat")

# Gate and drain sweeps shared by every instance (V_SG and V_SD for the PMOS), as (start, stop, step).
# V_GS is fine up to 0.9 V, which holds weak and moderate inversion at every corner, and V_DS is fine
# below 0.2 V, where the sinks and cascodes work.
VGS_SWEEPS = ((0.0, 0.9, 0.01), (0.95, 1.35, 0.05))
VDS_SWEEPS = ((0.01, 0.2, 0.01), (0.25, 0.6, 0.05), (0.7, 1.4, 0.1))


def steps(start, stop, step):
    return numpy.round(start + step * numpy.arange(round((stop - start) / step) + 1), 9)


VSB = steps(0.0, 0.6, 0.1)


@dataclasses.dataclass(frozen=True)
class Device:
    name: str                  # model name without the kit's prefix
    kind: str                  # nmos or pmos
    widths: tuple              # unit finger widths, um
    lengths: tuple             # um
    vsb: tuple                 # V
    gate_offset: float = 0.0   # added to the shared V_GS, V

    @property
    def subcircuit(self):
        return f"sky130_fd_pr__{self.name}"


# Widths are each model file's bin edges. Both LVT devices take pfet_01v8_lvt's length edges, which
# hold nfet_01v8_lvt's from 0.5 um up. The native device's last length bin ends at 0.908 um.
# Gate offsets move a V_GS range down where weak inversion reaches below 0 V: the fast PMOS corners
# still carry nA at V_SG = 0, and the native device conducts there.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "nmos", (0.42, 1, 3, 5, 7), (0.35, 0.5, 1, 1.5, 2, 4, 8, 20), tuple(VSB)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "pmos", (0.42, 0.55, 1, 3, 5, 7), (0.35, 0.5, 1, 1.5, 2, 4, 8, 20), (0.0,), gate_offset=-0.2),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "nmos", (0.42, 0.7, 1, 4), (0.5, 0.6, 0.9), tuple(VSB), gate_offset=-0.6),
}


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.process}{'m' if self.temp < 0 else ''}{abs(self.temp):g}"


# The specification's five process corners, then the temperatures of the crossings
CORNERS = (Corner("tt", 27), Corner("ss", 85), Corner("ff", -40), Corner("sf", 27), Corner("fs", 27),
           Corner("ss", -40), Corner("ff", 85))


class TableError(ValueError):
    pass


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise TableError(f"no tables for the device {name} (tables exist for {', '.join(DEVICES)})") from None


def corner(process, temp):
    for found in CORNERS:
        if found.process == process and found.temp == temp:
            return found
    raise TableError(f"no tables at {process} {temp:g} C (corners: {', '.join(c.name for c in CORNERS)})")
