"""Corners of the sizer"""

import dataclasses
import math
import tomllib
from pathlib import Path

from trisub.design import ROOT

LIMITS = ROOT / "signoff" / "ota.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The corner at which the sizer reads its bias and solves its nominal stage
NOMINAL = "tt27_1v20"


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str = "typ"


# Crossings of the process with the opposite temperature or passives, run by the sizer and not by sign-off
CROSSINGS = (
    Corner("ssm40_1v08", "ss", -40, 1.08, "high"),
    Corner("ff85_1v08", "ff", 85, 1.08, "low"),
    Corner("ss85_1v08_lowrc", "ss", 85, 1.08, "low"),
    Corner("ffm40_1v32_highrc", "ff", -40, 1.32, "high"),
)


def _number(entry, key, owner):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{owner}: {key} must be a number, not {value!r}")
    return value


def _passives(entry, owner):
    """typ where res and cap are absent, else their common value."""
    res, cap = entry.get("res"), entry.get("cap")
    if res is None and cap is None:
        return "typ"
    if res != cap or res not in ("low", "high"):
        raise CornerError(f"{owner}: res and cap must both be low or both high, not {res!r} and {cap!r}")
    return res


def limits_file(path, what):
    """The locked specification as TOML, refusing a file that cannot be read or parsed."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"cannot read the {what} from {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML: {error}") from None


def specification(path=LIMITS):
    """The corners of the locked specification, in its order."""
    path = Path(path)
    data = limits_file(path, "corners")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path} has no [[corner]] tables")

    # Read each corner and refuse a name given twice
    found = []
    for index, entry in enumerate(entries):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: corner {index + 1} has no name")
        owner = f"{path}: corner {name}"
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"{owner}: process must be one of {', '.join(PROCESSES)}, not {process!r}")
        vdd = _number(entry, "vdd", owner)
        if vdd <= 0:
            raise CornerError(f"{owner}: vdd must be above zero, not {vdd!r}")
        found.append(Corner(name, process, _number(entry, "temp", owner), vdd, _passives(entry, owner)))
    names = [corner.name for corner in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise CornerError(f"{path} names the corner {twice[0]} twice")
    return found


def row_limit(name, bound, path=LIMITS):
    """The min or max of one row of the locked specification."""
    path = Path(path)
    data = limits_file(path, "rows")
    rows = [entry for entry in data.get("spec", []) if isinstance(entry, dict) and entry.get("name") == name]
    if len(rows) != 1:
        raise CornerError(f"{path} has {len(rows)} rows {name}, not one")
    return _number(rows[0], bound, f"{path}: row {name}")


def every(path=LIMITS):
    """The corners of the specification and then the crossings."""
    found = specification(path)
    if clash := {corner.name for corner in found} & {corner.name for corner in CROSSINGS}:
        raise CornerError(f"{path} names the crossing {sorted(clash)[0]} as a corner")
    return found + list(CROSSINGS)


def named(name, path=LIMITS):
    for corner in every(path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name} in {path} or the crossings")
