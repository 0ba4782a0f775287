"""Design tables"""

import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MIRRORS = ROOT / "design" / "ota_mirrors.toml"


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
        units = {name: Unit(name, entry["model"], float(entry["w"]), float(entry["l"])) for name, entry in data["unit"].items()}
        devices = [Device(entry["name"], units[entry["unit"]], int(entry["fingers"]), *entry["nets"]) for entry in data["device"]]
        arrays = [Array(entry["name"], entry["pattern"], dict(entry["key"]), bool(entry.get("centroid", False))) for entry in data.get("array", [])]
        cell = Cell(data["cell"], list(data["ports"]), float(data["reference_na"]), units, devices, arrays)
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: missing or malformed entry {error}") from None
    _check(cell, path)
    return cell


def _check(cell, path):
    names = [device.name for device in cell.devices]
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: a device name is used twice")
    for device in cell.devices:
        if device.fingers < 1:
            raise DesignError(f"{path}: {device.name} needs at least one finger")
    placed = {}
    for array in cell.arrays:
        for _, name in array.fingers():
            if name not in names:
                raise DesignError(f"{path}: row {array.name} places {name}, which is not a device")
            placed[name] = placed.get(name, 0) + 1
        if unknown := set(array.pattern) - set(array.key) - {"-"}:
            raise DesignError(f"{path}: row {array.name} has letters with no device: {''.join(sorted(unknown))}")
    if cell.arrays:
        for device in cell.devices:
            if placed.get(device.name, 0) != device.fingers:
                raise DesignError(f"{path}: {device.name} has {device.fingers} fingers but its rows place {placed.get(device.name, 0)}")
