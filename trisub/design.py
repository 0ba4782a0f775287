"""Design tables"""

import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MIRRORS = ROOT / "design" / "ota_mirrors.toml"

# Entries that a design table may hold
TOP_KEYS = {"cell", "ports", "reference_na", "unit", "device", "array"}
UNIT_KEYS = {"model", "w", "l"}
DEVICE_KEYS = {"name", "unit", "fingers", "nets"}
ARRAY_KEYS = {"name", "pattern", "key", "centroid"}
NUMBER = (int, float)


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
    reference_na: float
    units: dict
    devices: list
    arrays: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.nets))
        return list(found)


class DesignError(ValueError):
    pass


def load(path=MIRRORS):
    """Read a cell's sizes and rows, and refuse any that disagree."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    try:
        cell = _read(data)
        _check(cell)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    return cell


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


def _tables(data, key, kind):
    """The [key] or [[key]] entries of the table, each a table."""
    found = _field(data, key, kind, "the table", f"a {'list of tables' if kind is list else 'table'}")
    entries = found.values() if kind is dict else found
    if not found or not all(isinstance(entry, dict) for entry in entries):
        raise DesignError(f"the table needs {key} entries that are tables, not {found!r}")
    return found


def _read(data):
    _known(data, TOP_KEYS, "the table")
    name = _field(data, "cell", str, "the table", "a name")
    ports = _field(data, "ports", list, "the table", "a list of nets")
    if not all(isinstance(port, str) for port in ports):
        raise DesignError(f"the table: ports must be net names, not {ports!r}")
    reference = _field(data, "reference_na", NUMBER, "the table", "a number in nA")

    # Read the unit fingers
    units = {}
    for unit_name, entry in _tables(data, "unit", dict).items():
        owner = f"unit {unit_name}"
        _known(entry, UNIT_KEYS, owner)
        model = _field(entry, "model", str, owner, "a model name")
        sizes = []
        for key in ("w", "l"):
            value = _field(entry, key, NUMBER, owner, "a number in um")
            if value <= 0:
                raise DesignError(f"{owner}: {key} = {value:g} um must be positive")
            sizes.append(float(value))
        units[unit_name] = Unit(unit_name, model, *sizes)

    # Read the devices
    devices = []
    for number, entry in enumerate(_tables(data, "device", list), 1):
        device_name = _field(entry, "name", str, f"device {number}", "a name")
        _known(entry, DEVICE_KEYS, device_name)
        unit_name = _field(entry, "unit", str, device_name, "a unit name")
        if unit_name not in units:
            raise DesignError(f"{device_name}: unit {unit_name} is not defined")
        fingers = _field(entry, "fingers", int, device_name, "a whole number")
        nets = _field(entry, "nets", list, device_name, "a list of nets")
        if len(nets) != 4 or not all(isinstance(net, str) for net in nets):
            raise DesignError(f"{device_name}: nets must list the drain, gate, source and bulk, not {nets!r}")
        devices.append(Device(device_name, units[unit_name], fingers, *nets))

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
    return Cell(name, list(ports), float(reference), units, devices, arrays)


def _check(cell):
    names = [device.name for device in cell.devices]
    for name in names:
        if names.count(name) > 1:
            raise DesignError(f"{name} is the name of {names.count(name)} devices")
    for device in cell.devices:
        if device.fingers < 1:
            raise DesignError(f"{device.name} needs at least one finger, not {device.fingers}")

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
