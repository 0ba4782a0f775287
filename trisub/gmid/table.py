"""gm/ID table lookup"""

import dataclasses
import functools
import zipfile
from pathlib import Path

import numpy

from trisub import spice
from trisub.bisection import bisect
from trisub.gmid import grid
from trisub.gmid.grid import TABLES, TableError

AXES = ("w", "l", "vsb", "vds", "vgs")
FIELDS = ("device", "kind", "process", "temp", "model_file", "section", "ngspice", "spiceinit", "quantities", "data") + AXES

# Quantities interpolated on a log scale wherever they are positive
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
BISECTIONS = 60


@dataclasses.dataclass
class Point:
    """Every quantity of one finger at one bias, with the bias and what was interpolated."""
    values: dict
    vgs: float
    width: float
    interpolated_l: bool

    def __getitem__(self, quantity):
        return self.values[quantity]

    @property
    def gm_id(self):
        return self.values["gm"] / self.values["id"]

    @property
    def id_w(self):
        return self.values["id"] / self.width


def bracket(axis, value, label, unit="V"):
    """(low index, high index, weight of the high one) of a value inside an axis; outside it is an error."""
    tolerance = 1e-9 * max(1.0, abs(value))
    if not numpy.isfinite(value):
        raise TableError(f"{label} {value} is not a number")
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise TableError(f"{label} {value:g} {unit} is outside the table's {axis[0]:g} {unit} to {axis[-1]:g} {unit}")
    exact = numpy.flatnonzero(numpy.abs(axis - value) <= tolerance)
    if exact.size:
        return int(exact[0]), int(exact[0]), 0.0
    high = int(numpy.searchsorted(axis, value))
    return high - 1, high, float((value - axis[high - 1]) / (axis[high] - axis[high - 1]))


def blend(low, high, weight, logarithmic):
    """Interpolate between two arrays, on a log scale where both are positive and asked for."""
    linear = low + (high - low) * weight
    if not logarithmic or weight == 0:
        return linear
    positive = (low > 0) & (high > 0)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        geometric = numpy.exp(numpy.log(numpy.where(positive, low, 1)) * (1 - weight) + numpy.log(numpy.where(positive, high, 1)) * weight)
    return numpy.where(positive, geometric, linear)


class Curve:
    """Every quantity against V_GS at one length, width, V_DS and V_SB."""

    def __init__(self, table, vgs, values, width, interpolated_l):
        self.table = table
        self.vgs = vgs
        self.values = values
        self.width = width
        self.interpolated_l = interpolated_l

    @property
    def gm_id(self):
        current = self.values["id"]
        with numpy.errstate(divide="ignore", invalid="ignore"):
            return numpy.where(current > 0, self.values["gm"] / current, numpy.nan)

    def physical(self):
        """gm/ID where it is finite and at most 1/U_T."""
        ratio = self.gm_id
        return numpy.where(ratio <= 1 / self.table.thermal_voltage, ratio, numpy.nan)

    def maximum(self):
        """The weak-inversion maximum of gm/ID over the physical points, and its index."""
        ratio = self.physical()
        if numpy.isnan(ratio).all():
            raise TableError(f"{self.table.label}: no physical point on this curve")
        index = int(numpy.nanargmax(ratio))
        return float(ratio[index]), index

    def slope_factor(self):
        """n = 1 / (U_T max(gm/ID)); a curve with points above 1/U_T gives none."""
        if over := int(numpy.count_nonzero(self.gm_id > 1 / self.table.thermal_voltage)):
            raise TableError(f"{self.table.label}: {over} points of this curve have gm/ID above 1/U_T, so n cannot be read from it")
        return 1 / (self.table.thermal_voltage * self.maximum()[0])

    def at_vgs(self, vgs):
        low, high, weight = bracket(self.vgs, vgs, "V_GS")
        values = {quantity: float(blend(self.values[quantity][low], self.values[quantity][high], weight, quantity in LOGARITHMIC))
                  for quantity in self.values}
        point = Point(values, float(vgs), self.width, self.interpolated_l)
        if point["id"] <= 0:
            raise TableError(f"{self.table.label}: I_D is not positive at V_GS {vgs:g} V")
        if point.gm_id > 1 / self.table.thermal_voltage:
            raise TableError(f"{self.table.label}: gm/ID {point.gm_id:.2f} S/A at V_GS {vgs:g} V exceeds 1/U_T "
                             f"({1 / self.table.thermal_voltage:.2f} S/A), which is not physical")
        return point

    def at_gm_id(self, target):
        """The point above the weak-inversion maximum where gm/ID equals the target."""
        if not numpy.isfinite(target) or target <= 0:
            raise TableError(f"gm/ID {target} S/A must be a positive number")
        peak, start = self.maximum()
        if target > peak:
            raise TableError(f"{self.table.label}: gm/ID {target:g} S/A is above the curve's weak-inversion maximum {peak:.3f} S/A")
        ratio = self.physical()
        for index in range(start, len(ratio) - 1):
            if ratio[index] >= target >= ratio[index + 1]:
                break
        else:
            if abs(ratio[start] - target) <= 1e-9 * target:
                return self.at_vgs(self.vgs[start])
            raise TableError(f"{self.table.label}: gm/ID {target:g} S/A is under the least the table reaches "
                             f"above its maximum ({numpy.nanmin(ratio[start:]):.3f} S/A at V_GS up to {self.vgs[-1]:g} V)")

        # Bisect on the interpolated curve, so that the point returned has the target's gm/ID
        low, high = bisect(lambda vgs: self.at_vgs(vgs).gm_id >= target,
                           float(self.vgs[index]), float(self.vgs[index + 1]), BISECTIONS)
        return self.at_vgs((low + high) / 2)


class Table:
    """One device at one corner and temperature: every quantity over W, L, V_SB, V_DS and V_GS."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}: run trisub tables")
        try:
            with numpy.load(path, allow_pickle=False) as stored:
                missing = [field for field in FIELDS if field not in stored.files]
                if missing:
                    raise TableError(f"{path} lacks {', '.join(missing)}")
                fields = {field: stored[field] for field in FIELDS}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} cannot be read: {error}") from None
        self.path = path
        self.device = grid.device(str(fields["device"]))
        self.kind = str(fields["kind"])
        self.process = str(fields["process"])
        self.temp = float(fields["temp"])
        self.meta = {field: str(fields[field]) for field in ("model_file", "section", "ngspice", "spiceinit")}
        self.quantities = tuple(str(name) for name in fields["quantities"])
        self.axes = {axis: numpy.asarray(fields[axis], float) for axis in AXES}
        self.data = fields["data"]
        self.thermal_voltage = spice.thermal_voltage(self.temp)
        self.check()

    @property
    def label(self):
        return f"{self.device.name} at {self.process} {self.temp:g} C"

    def check(self):
        if self.quantities != grid.QUANTITIES:
            raise TableError(f"{self.path} holds {', '.join(self.quantities)}, not {', '.join(grid.QUANTITIES)}")
        if self.kind != self.device.kind:
            raise TableError(f"{self.path}: {self.device.name} is {self.device.kind}, but the table says {self.kind}")
        if "ngbehavior=hsa" not in self.meta["spiceinit"]:
            raise TableError(f"{self.path} was built without ngbehavior=hsa")
        for axis, values in self.axes.items():
            if values.ndim != 1 or values.size == 0 or not numpy.isfinite(values).all() or numpy.any(numpy.diff(values) <= 0):
                raise TableError(f"{self.path}: the {axis} axis is not a rising list of numbers")
        shape = (len(grid.QUANTITIES),) + tuple(len(self.axes[axis]) for axis in AXES)
        if self.data.dtype.kind != "f" or self.data.shape != shape:
            raise TableError(f"{self.path}: the data has the shape {self.data.shape}, but the axes need {shape}")
        if not numpy.isfinite(self.data).all():
            raise TableError(f"{self.path}: the data holds values that are not finite")
        if self.device.kind == "pmos" and numpy.any(self.axes["vsb"] != 0):
            raise TableError(f"{self.path}: the PMOS table has a V_SB axis")

    def curve(self, l, w, vds, vsb=0.0):
        """The curve against V_GS, interpolated in L (flagged), V_DS and V_SB; W must be a table width."""
        widths = self.axes["w"]
        match = numpy.flatnonzero(numpy.abs(widths - w) <= 1e-9 * max(1.0, w))
        if not match.size:
            raise TableError(f"{self.label}: W {w:g} um is not a table width ({', '.join(f'{value:g}' for value in widths)} um)")
        lengths = self.axes["l"]
        if not l > lengths[0] * (1 - 1e-9):
            raise TableError(f"{self.label}: L {l:g} um is under the least L in the table, {lengths[0]:g} um")
        if l > lengths[-1] * (1 + 1e-9):
            raise TableError(f"{self.label}: L {l:g} um is above the greatest L in the table, {lengths[-1]:g} um")
        low_l, high_l, weight_l = bracket(numpy.log(lengths), numpy.log(l), "log L", "")
        low_b, high_b, weight_b = bracket(self.axes["vsb"], vsb, "V_SB")
        low_d, high_d, weight_d = bracket(self.axes["vds"], vds, "V_DS")

        # Take the eight neighbours, then interpolate along V_DS, V_SB and L
        block = self.data[:, int(match[0])][:, [low_l, high_l]][:, :, [low_b, high_b]][:, :, :, [low_d, high_d]].astype(float)
        values = {}
        for number, quantity in enumerate(self.quantities):
            logarithmic = quantity in LOGARITHMIC
            corners = block[number]
            along_d = blend(corners[:, :, 0], corners[:, :, 1], weight_d, logarithmic)
            along_b = blend(along_d[:, 0], along_d[:, 1], weight_b, logarithmic)
            values[quantity] = blend(along_b[0], along_b[1], weight_l, logarithmic)
        return Curve(self, self.axes["vgs"], values, float(w), weight_l != 0)

    def count_unphysical(self):
        """How many points of the table have gm/ID above 1/U_T."""
        current, gm = self.data[self.quantities.index("id")], self.data[self.quantities.index("gm")]
        with numpy.errstate(divide="ignore", invalid="ignore"):
            ratio = numpy.where(current > 0, gm / current, 0)
        return int(numpy.count_nonzero(ratio > 1 / self.thermal_voltage)), ratio.size


@functools.lru_cache(maxsize=32)
def _cached(path, stamp):
    return Table(path)


def path_of(device, process, temp, folder=TABLES):
    return Path(folder) / f"{grid.device(device).name}_{grid.corner(process, temp).name}.npz"


def load(device, process, temp, folder=TABLES):
    """The table of one device at one corner, read once while the file stays unchanged."""
    path = path_of(device, process, temp, folder)
    if not path.is_file():
        raise TableError(f"no table {path}: run trisub tables")
    return _cached(path, path.stat().st_mtime_ns)


def lookup(device, process, temp, l, w, vds, vsb=0.0, gm_id=None, vgs=None, folder=TABLES):
    """Every quantity of one finger at (L, W, V_DS, V_SB) and either gm/ID or V_GS."""
    if (gm_id is None) == (vgs is None):
        raise TableError("give exactly one of gm_id and vgs")
    curve = load(device, process, temp, folder).curve(l, w, vds, vsb)
    return curve.at_gm_id(gm_id) if gm_id is not None else curve.at_vgs(vgs)


def slope_factor(device, process, temp, l, w, vds, vsb=0.0, folder=TABLES):
    """n = 1 / (U_T max(gm/ID)) from the physical points of one curve."""
    return load(device, process, temp, folder).curve(l, w, vds, vsb).slope_factor()
