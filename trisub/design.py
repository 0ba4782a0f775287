"""Design tables"""

import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MIRRORS = ROOT / "design" / "ota_mirrors.toml"
CORE = ROOT / "design" / "ota_core.toml"

# Entries that a design table may hold
TOP_KEYS = {"cell", "ports", "reference_na", "unit", "device", "capacitor", "resistor", "array"}
UNIT_KEYS = {"model", "w", "l"}
DEVICE_KEYS = {"name", "unit", "fingers", "nets"}
CAPACITOR_KEYS = {"name", "model", "w", "l", "nets"}
RESISTOR_KEYS = {"name", "model", "l", "nets"}
ARRAY_KEYS = {"name", "pattern", "key", "centroid"}
NUMBER = (int, float)

# The OTA's own ports, and the nets by which the bias cell feeds the core
OTA = "ota"
OTA_PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]
JOINS = ["itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw"]
INSTANCES = {"xmirrors": "ota_mirrors", "xcore": "ota_core"}


def relative(path):
    """A path as the project's own where it lies in the project, else in full."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    model: str
    w: float
    l: float

    @property
    def kind(self):
        return "pmos" if self.model.startswith("pfet") else "nmos"


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    unit: Unit
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def width(self):
        return round(self.unit.w * self.fingers, 6)

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w: float
    l: float
    top: str
    bottom: str

    @property
    def nets(self):
        return (self.top, self.bottom)


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    l: float
    first: str
    second: str
    body: str

    @property
    def nets(self):
        return (self.first, self.second, self.body)


@dataclasses.dataclass(frozen=True)
class Array:
    name: str
    pattern: str
    key: dict
    centroid: bool = False

    def fingers(self):
        """(position, device name) of every finger that is not a dummy."""
        return [(index, self.key[letter]) for index, letter in enumerate(self.pattern) if letter != "-"]


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    reference_na: float | None
    units: dict
    devices: list
    arrays: list
    capacitors: list = dataclasses.field(default_factory=list)
    resistors: list = dataclasses.field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def elements(self):
        """Every transistor, capacitor and resistor of the cell."""
        return [*self.devices, *self.capacitors, *self.resistors]

    def nets(self):
        found = dict.fromkeys(self.ports)
        for element in self.elements():
            found.update(dict.fromkeys(element.nets))
        return list(found)


@dataclasses.dataclass(frozen=True)
class Ota:
    name: str
    ports: list
    instances: dict

    @property
    def cells(self):
        return list(self.instances.values())


class DesignError(ValueError):
    pass


def load(path=MIRRORS, reference=True):
    """Read a cell's sizes and rows, and refuse any that disagree. Only the bias cell must give its reference."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    try:
        cell = _read(data, reference)
        _check(cell)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    return cell


def load_core(path=CORE):
    return load(path, reference=False)


def load_ota(mirrors_path=MIRRORS, core_path=CORE):
    """The top level, the bias cell and the core joined by net name."""
    return ota(load(mirrors_path), load_core(core_path))


def ota(mirrors, core):
    cells = {"xmirrors": mirrors, "xcore": core}
    for instance, cell in cells.items():
        if cell.name != INSTANCES[instance]:
            raise DesignError(f"{instance} must be the cell {INSTANCES[instance]}, not {cell.name}")

    # Check that every port of each cell meets a port of the OTA or the other cell
    for cell in cells.values():
        for port in cell.ports:
            if port not in OTA_PORTS and port not in JOINS:
                raise DesignError(f"{cell.name}: the port {port} is neither a port of {OTA} nor a net that joins its cells")
    for net in JOINS:
        for cell in cells.values():
            if net not in cell.ports:
                raise DesignError(f"{cell.name} has no port {net}, which joins the cells of {OTA}")
    for port in OTA_PORTS:
        if not any(port in cell.ports for cell in cells.values()):
            raise DesignError(f"the port {port} of {OTA} reaches neither cell")
    return Ota(OTA, list(OTA_PORTS), cells)


def _field(entry, key, kinds, owner, wanted):
    """One entry of a table, refused when it is missing or of the wrong type."""
    if key not in entry:
        raise DesignError(f"{owner} has no {key}")
    value = entry[key]
    kinds = kinds if isinstance(kinds, tuple) else (kinds,)
    if not isinstance(value, kinds) or isinstance(value, bool) and bool not in kinds:
        raise DesignError(f"{owner}: {key} must be {wanted}, not {value!r}")
    return value


def _known(entry, keys, owner):
    if unknown := sorted(set(entry) - keys):
        raise DesignError(f"{owner}: unknown entry {', '.join(unknown)}")


def _size(entry, key, owner):
    value = _field(entry, key, NUMBER, owner, "a number in um")
    if value <= 0:
        raise DesignError(f"{owner}: {key} = {value:g} um must be positive")
    return float(value)


def _nets(entry, owner, count, wanted):
    nets = _field(entry, "nets", list, owner, "a list of nets")
    if len(nets) != count or not all(isinstance(net, str) for net in nets):
        raise DesignError(f"{owner}: nets must list {wanted}, not {nets!r}")
    return nets


def _tables(data, key, kind):
    """The [key] or [[key]] entries of the table, each a table."""
    found = _field(data, key, kind, "the table", f"a {'list of tables' if kind is list else 'table'}")
    entries = found.values() if kind is dict else found
    if not found or not all(isinstance(entry, dict) for entry in entries):
        raise DesignError(f"the table needs {key} entries that are tables, not {found!r}")
    return found


def _read(data, needs_reference):
    _known(data, TOP_KEYS, "the table")
    name = _field(data, "cell", str, "the table", "a name")
    ports = _field(data, "ports", list, "the table", "a list of nets")
    if not all(isinstance(port, str) for port in ports):
        raise DesignError(f"the table: ports must be net names, not {ports!r}")
    reference = None
    if needs_reference or "reference_na" in data:
        reference = float(_field(data, "reference_na", NUMBER, "the table", "a number in nA"))

    # Read the unit fingers
    units = {}
    for unit_name, entry in _tables(data, "unit", dict).items():
        owner = f"unit {unit_name}"
        _known(entry, UNIT_KEYS, owner)
        model = _field(entry, "model", str, owner, "a model name")
        units[unit_name] = Unit(unit_name, model, _size(entry, "w", owner), _size(entry, "l", owner))

    # Read the devices
    devices = []
    for number, entry in enumerate(_tables(data, "device", list), 1):
        device_name = _field(entry, "name", str, f"device {number}", "a name")
        _known(entry, DEVICE_KEYS, device_name)
        unit_name = _field(entry, "unit", str, device_name, "a unit name")
        if unit_name not in units:
            raise DesignError(f"{device_name}: unit {unit_name} is not defined")
        fingers = _field(entry, "fingers", int, device_name, "a whole number")
        nets = _nets(entry, device_name, 4, "the drain, gate, source and bulk")
        devices.append(Device(device_name, units[unit_name], fingers, *nets))

    # Read the capacitors and resistors
    capacitors = []
    entries = _tables(data, "capacitor", list) if "capacitor" in data else []
    for number, entry in enumerate(entries, 1):
        owner = _field(entry, "name", str, f"capacitor {number}", "a name")
        _known(entry, CAPACITOR_KEYS, owner)
        model = _field(entry, "model", str, owner, "a model name")
        w, l = _size(entry, "w", owner), _size(entry, "l", owner)
        capacitors.append(Capacitor(owner, model, w, l, *_nets(entry, owner, 2, "the top and bottom plates")))
    resistors = []
    entries = _tables(data, "resistor", list) if "resistor" in data else []
    for number, entry in enumerate(entries, 1):
        owner = _field(entry, "name", str, f"resistor {number}", "a name")
        _known(entry, RESISTOR_KEYS, owner)
        model = _field(entry, "model", str, owner, "a model name")
        l = _size(entry, "l", owner)
        resistors.append(Resistor(owner, model, l, *_nets(entry, owner, 3, "the two ends and the body")))

    # Read the rows
    arrays = []
    entries = _tables(data, "array", list) if "array" in data else []
    for number, entry in enumerate(entries, 1):
        row_name = _field(entry, "name", str, f"row {number}", "a name")
        owner = f"row {row_name}"
        _known(entry, ARRAY_KEYS, owner)
        pattern = _field(entry, "pattern", str, owner, "a string of letters")
        key = _field(entry, "key", dict, owner, "a table of letters")
        for letter, device_name in key.items():
            if len(letter) != 1 or letter == "-" or not isinstance(device_name, str):
                raise DesignError(f"{owner}: key {letter} = {device_name!r} must map one letter other than - to a device name")
        centroid = entry.get("centroid", False)
        if not isinstance(centroid, bool):
            raise DesignError(f"{owner}: centroid must be true or false, not {centroid!r}")
        arrays.append(Array(row_name, pattern, dict(key), centroid))
    return Cell(name, list(ports), reference, units, devices, arrays, capacitors, resistors)


def _check(cell):
    kinds = [(device.name, "device") for device in cell.devices]
    kinds += [(capacitor.name, "capacitor") for capacitor in cell.capacitors]
    kinds += [(resistor.name, "resistor") for resistor in cell.resistors]
    for name, _ in kinds:
        found = [kind for other, kind in kinds if other == name]
        if len(found) > 1 and len(set(found)) == 1:
            raise DesignError(f"{name} is the name of {len(found)} {found[0]}s")
        if len(found) > 1:
            raise DesignError(f"{name} is the name of " + " and ".join(f"a {kind}" for kind in found))
    for device in cell.devices:
        if device.fingers < 1:
            raise DesignError(f"{device.name} needs at least one finger, not {device.fingers}")
    for capacitor in cell.capacitors:
        if capacitor.top == capacitor.bottom:
            raise DesignError(f"{capacitor.name} has both plates on {capacitor.top}")
    for resistor in cell.resistors:
        if resistor.first == resistor.second:
            raise DesignError(f"{resistor.name} has both ends on {resistor.first}")

    names = [device.name for device in cell.devices]

    # Check the rows against the devices
    rows = [array.name for array in cell.arrays]
    placed = {}
    for array in cell.arrays:
        if rows.count(array.name) > 1:
            raise DesignError(f"row {array.name} is listed {rows.count(array.name)} times")
        if unknown := set(array.pattern) - set(array.key) - {"-"}:
            raise DesignError(f"row {array.name} has letters with no device in its key: {''.join(sorted(unknown))}")
        for _, name in array.fingers():
            if name not in names:
                raise DesignError(f"row {array.name} places {name}, which is not a device")
            placed[name] = placed.get(name, 0) + 1
    if cell.arrays:
        for device in cell.devices:
            if placed.get(device.name, 0) != device.fingers:
                raise DesignError(f"{device.name} has {device.fingers} fingers but its rows place {placed.get(device.name, 0)}")
