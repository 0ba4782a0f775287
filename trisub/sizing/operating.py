"""Operating point of the OTA at every corner"""

import concurrent.futures
import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy

from trisub import bench, spice
from trisub.design import ROOT
from trisub.sizing import equations, targets as target_file

CELLS = ROOT / "build" / "netlist"
FOLDER = ROOT / "build" / "sizing" / "op"
MIRRORS = ROOT / "design" / "ota_mirrors.toml"
CORE = ROOT / "design" / "ota_core.toml"
NETLISTS = ("ota_mirrors.spice", "ota_core.spice", "ota.spice")
CELL_FILE = "cells.spice"
SWEEP = "sweep.txt"

# Input ramp: times of the fall's end, the rise's start and the rise's end, in s, the print step and the largest step
RAMP_TIMES = (10e-3, 15e-3, 75e-3)
RAMP_STEP = 100e-6
RAMP_LIMIT = 200e-6
DECK = "op"

# Bench of the follower: the input step, and the reference, load and swing from the design targets
STEP = 0.01
LOW_GMIN = 1e-15
GMIN = 1e-12

# Ports of the OTA and the deck's nets on them, inn being tied to out
PORTS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "out", "out": "out", "ibias": "ibias"}

# Quantities read from each kit transistor. BSIM4 gives them in the device's own sense, so a conducting PMOS
# has positive id, vgs, vds and vth, and either type has a negative vbs under reverse body bias.
TRANSISTOR = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vbs", "vth", "vdsat",
              "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb",
              "capbd", "capbs", "cgso", "cgdo", "cgbo")
CAPACITOR = ("c",)

# Drain currents written by the sweep
SWEPT = ("MTP", "MSW", "M7", "M8", "M8C", "M10")

# Nets that the QFG offset is read between
QFG = "xcore.qfg"
QFG_BIAS = "vbn"

# Devices on node A and on the QFG node
NODE_A = {"drains": ("M6", "M8C"), "gates": ("M9",)}
QFG_NODE = {"drains": ("MQ1",), "gates": ("M10",)}
QFG_CAPACITOR = "CQ"

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class OperatingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    path: str
    model: str

    @property
    def quantities(self):
        return CAPACITOR if self.model.startswith("cap_") else TRANSISTOR

    def vector(self, quantity):
        """The ngspice vector of one quantity of the device inside the follower's instance xdut."""
        if self.model.startswith("cap_"):
            return f"@c.xdut.{self.path}.c1[capacitance]"
        return f"@m.xdut.{self.path}.msky130_fd_pr__{self.model}[{quantity}]"


@dataclasses.dataclass
class Sweep:
    input: numpy.ndarray
    nodes: dict
    idd: numpy.ndarray
    currents: dict


@dataclasses.dataclass
class OperatingPoint:
    devices: dict
    nodes: dict
    idd: float
    qfg_offset: float
    qfg_offset_low_gmin: float | None
    sweep: Sweep | None
    corner: str = ""


def checked_devices(devices):
    """Devices as (name, path, model), each name once, each model a kit transistor or MIM capacitor."""
    found = []
    for entry in devices:
        try:
            name, path, model = entry
        except (TypeError, ValueError):
            raise OperatingError(f"a device must be (name, path, model), not {entry!r}") from None
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise OperatingError(f"a device name must be a word, not {name!r}")
        if not isinstance(path, str) or not re.fullmatch(r"x\w+(\.x\w+)*", path):
            raise OperatingError(f"{name}: the path must be instances joined by dots, such as xcore.xm9, not {path!r}")
        if not isinstance(model, str) or not re.fullmatch(r"(pfet|nfet)_\w+|cap_mim_\w+", model):
            raise OperatingError(f"{name}: {model!r} is neither a kit transistor nor a MIM capacitor")
        found.append(Device(name, path.lower(), model))
    names = [device.name.lower() for device in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise OperatingError(f"the device {twice[0]} is listed twice")
    return found


def checked_nodes(nodes):
    """Nodes as (name, path), the path being a port of the OTA or a net inside it such as xcore.a."""
    found = []
    for entry in nodes:
        try:
            name, path = entry
        except (TypeError, ValueError):
            raise OperatingError(f"a node must be (name, path), not {entry!r}") from None
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise OperatingError(f"a node name must be a word, not {name!r}")
        if not isinstance(path, str) or not re.fullmatch(r"(x\w+\.)*\w+", path):
            raise OperatingError(f"{name}: the path must be a net, such as xcore.a, not {path!r}")
        found.append((name, path.lower()))
    names = [name.lower() for name, _ in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise OperatingError(f"the node {twice[0]} is listed twice")
    return found


def net(path):
    """The deck's net of a path inside the OTA."""
    return PORTS.get(path, f"xdut.{path}")


def voltage(path):
    found = net(path)
    return "0" if found == "0" else f"v({found})"


def devices(mirrors=MIRRORS, core=CORE):
    """Every transistor of the two cells and the core's MIM capacitors, from the design tables."""
    found = []
    for instance, path in (("xmirrors", mirrors), ("xcore", core)):
        try:
            data = tomllib.loads(Path(path).read_text())
            units = data["unit"]
            for entry in data["device"]:
                found.append((entry["name"], f"{instance}.x{entry['name'].lower()}", units[entry["unit"]]["model"]))
            for entry in data.get("capacitor", []):
                found.append((entry["name"], f"{instance}.x{entry['name'].lower()}", entry["model"]))
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise OperatingError(f"cannot read the devices from {path}: {error}") from None
    return found


def nodes(core=CORE):
    """The OTA's output, the nets that join its cells and every net inside the core."""
    try:
        data = tomllib.loads(Path(core).read_text())
        ports = data["ports"]
        nets = [entry["nets"] for table in ("device", "capacitor", "resistor") for entry in data.get(table, [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise OperatingError(f"cannot read the nets from {core}: {error}") from None
    found = {"out": "out"}
    for port in ports:
        if port not in PORTS:
            found[port] = port
    for names in nets:
        for name in names:
            if name not in PORTS and name not in ports:
                found[name] = f"xcore.{name}"
    return list(found.items())


@dataclasses.dataclass(frozen=True)
class Follower:
    """The follower's reference current in A, load in F and input swing in V."""
    reference: float
    load: float
    swing: float


def follower(targets=None):
    """The follower's settings from the design targets, those of design/ota.toml unless given."""
    targets = targets or target_file.load()
    return Follower(targets.amps("reference"), targets.c_load, targets.limits["swing_v"])


def sweep_points(corner, settings=None):
    """Input voltages of the sweep: VDD/2 plus or minus the THD sine's amplitude."""
    swing = (settings or follower()).swing
    count = round(2 * swing / STEP) + 1
    return corner.vdd / 2 - swing + STEP * numpy.arange(count)


def names(devices, nodes):
    """The fixed names that the deck prints, each with its device and quantity or its node."""
    printed = {}
    entries = [(f"{device.name.lower()}_{quantity}", (device.name, quantity)) for device in devices for quantity in device.quantities]
    entries += [(f"node_{name.lower()}", (None, name)) for name, _ in nodes]
    for name, entry in entries:
        if name in printed:
            raise OperatingError(f"the deck prints {name} twice, so rename a device or a node")
        printed[name] = entry
    return printed


def sweep_columns(nodes):
    return ["input", *(f"node_{name.lower()}" for name, _ in nodes), "idd", *(f"id_{name.lower()}" for name in SWEPT)]


def deck(corner, devices, nodes, sweep=SWEEP, settings=None, header=None, includes=NETLISTS, ramp=True):
    """The ngspice deck of the follower at one corner: the operating point, again at a low gmin, and the input sweep.

    A header text given replaces the corner's own model lines. Without the ramp the deck stops
    after the first operating point.
    """
    settings = settings or follower()
    devices = checked_devices(devices)
    nodes = checked_nodes(nodes)
    by_name = {device.name: device for device in devices}
    if missing := [name for name in SWEPT if name not in by_name]:
        raise OperatingError(f"the sweep needs the drain current of {', '.join(missing)}, which the device list lacks")
    if header is None:
        header = spice.header(corner.process, corner.temp, corner.vdd, passives=corner.passives)
    lines = [f"* operating point of the OTA as a follower at {corner.name}", header.rstrip(),
             *(f".include {name}" for name in includes),
             "vsupply vdd 0 {vdd}",
             f"iref ibias 0 {settings.reference:g}",
             "vin inp 0 dc {vdd/2}" + (" " + ramp_source(corner, settings) if ramp else ""),
             "xdut vdd 0 inp out out ibias ota",
             f"cload out 0 {settings.load:g}",

             # Start the solve with the output at the input, because gmin stepping from an unguided start has
             # landed the follower in a state with node a below ground and nc floating
             ".nodeset v(out)={vdd/2}",
             ".control",
             "set numdgt = 12",
             "save all " + " ".join(by_name[name].vector("id") for name in SWEPT)]

    # Read every device at the operating point. BSIM4's cgg and cdd are the derivatives of a terminal's own
    # channel charge and leave out the overlaps, while cgs, cgd, cgb, cdg and cds are transcapacitances,
    # negative where they couple. A drain adds cdd + cgdo + capbd to its node's capacitance to AC ground,
    # a gate cgg + cgso + cgdo + cgbo. ngspice gives them all for the whole instance, m included.
    lines += ["* operating point", "op"]
    printed = names(devices, nodes)
    for name, (device_name, quantity) in printed.items():
        source = by_name[device_name].vector(quantity) if device_name else voltage(dict(nodes)[quantity])
        lines.append(f"let {name} = {source}")
    lines += ["let idd = -i(vsupply)", f"let qfg_offset = {voltage(QFG)} - {voltage(QFG_BIAS)}"]
    for start in range(0, len(printed), 20):
        lines.append("print " + " ".join(list(printed)[start:start + 20]))
    lines.append("print idd qfg_offset")
    if not ramp:
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # Repeat at a low gmin, whose default loads the QFG node through the junctions
    lines += ["* QFG offset at a low gmin", f"option gmin = {LOW_GMIN:g}", "op",
              f"let qfg_offset_low_gmin = {voltage(QFG)} - {voltage(QFG_BIAS)}",
              "print qfg_offset_low_gmin", f"option gmin = {GMIN:g}"]

    # Sweep the input as a slow ramp in a transient: from VDD/2 down to the bottom, a pause, then up
    # to the top. A DC sweep left some points on a solution far outside the rails, which the poly
    # resistor's voltage coefficient allows at R_c's inner node, while the ramp keeps every point
    # continuous with the operating point. The ramp's 10 V/s draws 0.1 nA from the 10 pF load.
    lines += ["* input ramp", "set wr_vecnames", "set wr_singlescale",
              f"tran {RAMP_STEP:g} {RAMP_TIMES[-1]:g} 0 {RAMP_LIMIT:g}", "let input = v(inp)"]
    lines += [f"let node_{name.lower()} = {voltage(path)}" for name, path in nodes]
    lines.append("let idd = -i(vsupply)")
    lines += [f"let id_{name.lower()} = {by_name[name].vector('id')}" for name in SWEPT]
    lines.append(f"wrdata {ramp_file(sweep)} " + " ".join(sweep_columns(nodes)))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_file(sweep):
    path = Path(sweep)
    return str(path.with_name(f"{path.stem}_ramp{path.suffix}"))


def ramp_source(corner, settings=None):
    """The input's PWL source: hold VDD/2, fall to the bottom, pause, rise to the top."""
    points = sweep_points(corner, settings)
    centre, bottom, top = corner.vdd / 2, points[0], points[-1]
    levels = (centre, bottom, bottom, top)
    return "pwl(" + " ".join(f"{time:g} {level:.6f}" for time, level in zip((0.0, *RAMP_TIMES), levels)) + ")"


def sample_ramp(sweep, nodes, corner, settings=None):
    """Write the sweep file at the sweep's input points from the rising part of the ramp."""
    columns = sweep_columns(nodes)
    path = Path(ramp_file(sweep))
    rows = read_columns(path, columns, "ramp")
    table = numpy.array(rows) if rows else numpy.empty((0, len(columns) + 1))
    rising = table[table[:, 0] >= RAMP_TIMES[1] * (1 - 1e-9)] if table.size else table
    points = sweep_points(corner, settings)
    if len(rising) < 2 * len(points) or numpy.any(numpy.diff(rising[:, 1]) <= 0) \
            or rising[0, 1] > points[0] + 1e-6 or rising[-1, 1] < points[-1] - 1e-6:
        raise OperatingError(f"the ramp in {path} does not rise through {points[0]:.3f} V to {points[-1]:.3f} V in enough steps")
    sampled = [points] + [numpy.interp(points, rising[:, 1], rising[:, index]) for index in range(2, len(columns) + 1)]
    body = [" ".join(f"{value:.12e}" for value in (point, *row)) for point, row in zip(points, numpy.array(sampled).T)]
    Path(sweep).write_text("\n".join([" ".join(["v-sweep", *columns]), *body]) + "\n")


def _number(text, what):
    if not re.fullmatch(spice.NUMBER, text):
        raise OperatingError(f"ngspice printed a garbled {what}: {text!r}")
    number = float(text)
    if not math.isfinite(number):
        raise OperatingError(f"ngspice printed {what} = {text}, which is not finite")
    return number


def read_columns(path, columns, kind):
    """The rows of a wrdata file whose header names the scale and then the columns; anything else is refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise OperatingError(f"no {kind} file {path}: {error.strerror or error}") from None
    if not lines or lines[0].split()[1:] != columns:
        raise OperatingError(f"the {kind} file {path} does not have the columns {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns) + 1:
            raise OperatingError(f"line {number} of {path} has {len(fields)} values, not {len(columns) + 1}")
        rows.append([_number(field, f"value in line {number} of {path}") for field in fields])
    return rows


def read_printed(text, expected):
    """Each expected name's value, printed exactly once as 'name = number'."""
    found = {}
    for match in re.finditer(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(.*?)[ \t]*$", text):
        name = match.group(1).lower()
        if name not in expected:
            continue
        if name in found:
            raise OperatingError(f"ngspice printed {name} twice")
        found[name] = _number(match.group(2), name)
    if missing := [name for name in expected if name not in found]:
        raise OperatingError(f"ngspice printed no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


def read_sweep(path, nodes, settings=None):
    """The input sweep that wrdata wrote: a header of names, then one row a point over the whole range."""
    path = Path(path)
    columns = sweep_columns(nodes)
    rows = read_columns(path, columns, "sweep")
    count = round(2 * (settings or follower()).swing / STEP) + 1
    if len(rows) != count:
        raise OperatingError(f"the sweep file {path} has {len(rows)} points, not {count}")
    table = numpy.array(rows)
    if not numpy.allclose(numpy.diff(table[:, 1]), STEP, rtol=0, atol=1e-9):
        raise OperatingError(f"the input of the sweep in {path} does not rise in steps of {STEP:g} V")
    data = dict(zip(columns, table[:, 1:].T))
    if (data["idd"] <= 0).any():
        worst = int(numpy.argmin(data["idd"]))
        raise OperatingError(f"the sweep in {path} draws {data['idd'][worst] * 1e9:.4g} nA from the supply at {data['input'][worst]:.3f} V, "
                             "which is no solution of the follower")
    return Sweep(data["input"], {name: data[f"node_{name.lower()}"] for name, _ in nodes}, data["idd"],
                 {name: data[f"id_{name.lower()}"] for name in SWEPT})


def read(text, sweep_file, devices, nodes, settings=None):
    """The operating point from ngspice's output and the sweep file; anything missing or garbled raises OperatingError.

    With no sweep file the output is that of a deck without the ramp, which prints no low-gmin offset.
    """
    devices = checked_devices(devices)
    nodes = checked_nodes(nodes)
    printed = names(devices, nodes)
    ramp = sweep_file is not None
    found = read_printed(text, [*printed, "idd", "qfg_offset", *(["qfg_offset_low_gmin"] if ramp else [])])
    values = {device.name: {} for device in devices}
    voltages = {}
    for name, (device_name, quantity) in printed.items():
        if device_name:
            values[device_name][quantity] = found[name]
        else:
            voltages[quantity] = found[name]
    if not ramp:
        return OperatingPoint(values, voltages, found["idd"], found["qfg_offset"], None, None)
    return OperatingPoint(values, voltages, found["idd"], found["qfg_offset"], found["qfg_offset_low_gmin"],
                          read_sweep(sweep_file, nodes, settings))


def cells(folder, source=CELLS):
    """Copy the three cell netlists into a run folder with their top .subckt lines restored, each subcircuit once."""
    try:
        texts = {name: bench.cell_netlist(Path(source) / name) for name in NETLISTS}
        kept = bench.subcircuits(texts["ota_mirrors.spice"] + texts["ota_core.spice"])
        texts["ota.spice"] = bench.drop_subcircuits(texts["ota.spice"], kept)
    except bench.BenchError as error:
        raise OperatingError(str(error)) from None
    if "ota" not in bench.subcircuits(texts["ota.spice"]):
        raise OperatingError(f"{Path(source) / 'ota.spice'} defines no subcircuit ota")
    for name, text in texts.items():
        (Path(folder) / name).write_text(text)


def cell_file(folder, netlist):
    """Copy one netlist that holds all three cells into a run folder."""
    try:
        text = bench.cell_netlist(netlist)
    except bench.BenchError as error:
        raise OperatingError(str(error)) from None
    if missing := [name for name in ("ota_mirrors", "ota_core", "ota") if name not in bench.subcircuits(text)]:
        raise OperatingError(f"{netlist} defines no subcircuit {missing[0]}")
    (Path(folder) / CELL_FILE).write_text(text)


def chosen(given_devices, given_nodes):
    """The lists given, or every device and node of the design tables."""
    return (devices() if given_devices is None else given_devices, nodes() if given_nodes is None else given_nodes)


def run(corner, cells_folder=CELLS, folder=None, devices=None, nodes=None, settings=None, header=None, netlist=None, ramp=True):
    """Run the follower at one corner in its own folder and read its operating point.

    A header text and one netlist file that holds all three cells can stand in for the corner's
    model lines and the cell netlists of cells_folder. Without the ramp only the operating point is read.
    """
    devices, nodes = chosen(devices, nodes)
    settings = settings or follower()
    folder = spice.prepare(Path(folder) if folder else FOLDER / corner.name)
    sweep = folder / SWEEP
    for path in (sweep, Path(ramp_file(sweep))):
        path.unlink(missing_ok=True)
    try:
        if netlist is None:
            cells(folder, cells_folder)
        else:
            cell_file(folder, netlist)
    except OperatingError as error:
        raise OperatingError(f"{corner.name}: {error}") from None
    includes = NETLISTS if netlist is None else (CELL_FILE,)
    text = deck(corner, devices, nodes, settings=settings, header=header, includes=includes, ramp=ramp)
    log = spice.log(folder, DECK)
    try:
        printed = spice.run(text, folder, DECK)
    except spice.SpiceError as error:
        raise OperatingError(f"{corner.name}: {error} (its log is {log})") from None
    try:
        if ramp:
            sample_ramp(sweep, nodes, corner, settings)
        point = read(printed, sweep if ramp else None, devices, nodes, settings)
    except OperatingError as error:
        raise OperatingError(f"{corner.name}: {error} (its log is {log})") from None
    point.corner = corner.name
    return point


def run_corners(corners, cells_folder=CELLS, folder=FOLDER, devices=None, nodes=None, workers=None, settings=None):
    """Run every corner, one ngspice process each in folder/<corner>, as many at once as there are cores to use."""
    devices, nodes = chosen(devices, nodes)
    settings = settings or follower()
    workers = spice.jobs(workers)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(run, corner, cells_folder, Path(folder) / corner.name, devices, nodes, settings)
                   for corner in corners}
    points, errors = {}, []
    for name, future in futures.items():
        try:
            points[name] = future.result()
        except OperatingError as error:
            errors.append(str(error))
    if errors:
        raise OperatingError(f"{len(errors)} of {len(futures)} corners failed: " + "; ".join(errors))
    return points


# Capacitance to AC ground

def drain_capacitance(values):
    """A drain's channel self-capacitance, gate overlap and junction."""
    return values["cdd"] + values["cgdo"] + values["capbd"]


def gate_capacitance(values):
    """A gate's channel capacitance and its three overlaps."""
    return values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]


def node_capacitance(point, drains=(), gates=()):
    """The capacitance to AC ground of a node that the given drains and gates stand on."""
    total = 0.0
    for group, part in ((drains, drain_capacitance), (gates, gate_capacitance)):
        for name in group:
            if name not in point.devices:
                raise OperatingError(f"the operating point has no device {name}")
            values = point.devices[name]
            if missing := [quantity for quantity in ("cdd", "cgg") if quantity not in values]:
                raise OperatingError(f"the operating point has no {missing[0]} of {name}")
            total += part(values)
    return total


def first_stage_capacitance(point):
    """C_A by equation (47), M8C's drain standing where the thesis has M8's, plus C_QFG in series with the QFG node."""
    drains, gates = NODE_A["drains"], NODE_A["gates"]
    if QFG_CAPACITOR not in point.devices:
        raise OperatingError(f"the operating point has no capacitor {QFG_CAPACITOR}")
    try:
        return equations.first_stage_capacitance(
            node_capacitance(point, drains=drains[:1]), node_capacitance(point, drains=drains[1:]),
            node_capacitance(point, gates=gates), point.devices[QFG_CAPACITOR]["c"], node_capacitance(point, **QFG_NODE))
    except equations.EquationError as error:
        raise OperatingError(f"C_A at {point.corner or 'the operating point'}: {error}") from None
