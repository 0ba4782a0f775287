"""Design targets of the sizer"""

import dataclasses
import math
import tomllib
from pathlib import Path

from trisub.design import ROOT

TARGETS = ROOT / "design" / "ota.toml"

SECTIONS = {
    "supply": ("low", "nominal", "high"),
    "load": ("capacitance_pf",),
    "compensation": ("phase_margin_deg", "qfg_divider", "extraction_share"),
    "current": ("reference", "tail", "sink", "output"),
    "mirror": ("vcp_diode_l", "vcp_stack_l"),
    "limits": ("supply_current_na", "qfg_offset_mv", "saturation_fraction", "headroom_margin_v", "mismatch_sigmas",
               "tail_loss", "swing_v", "slew_v_per_us"),
}
GROUP_KEYS = {"devices", "model", "w", "l", "level", "rule"}
MODELS = ("pfet_01v8_lvt", "nfet_01v8_lvt")

# The groups of the core, each with what sets its size
GROUPS = {
    "pair_p": "level",
    "pair_n": "level",
    "switch": "tail headroom",
    "tail_n": "equal gm",
    "casc_n": "level",
    "top": "level",
    "casc_p": "level",
    "out_p": "balance",
    "out_n": "output current",
    "qfg": "fixed",
}


class TargetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Group:
    """A device group: its unit, and the inversion level that sets its gm/ID, a fraction of 1/(n U_T)."""
    name: str
    devices: tuple
    model: str
    w: float
    l: float
    level: float | None
    rule: str


@dataclasses.dataclass(frozen=True)
class Targets:
    supply: dict
    load: dict
    compensation: dict
    current: dict
    limits: dict
    mirror: dict
    groups: dict

    @property
    def c_load(self):
        return self.load["capacitance_pf"] * 1e-12

    def amps(self, branch):
        return self.current[branch] * 1e-9


def _number(value, owner):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TargetError(f"{owner} must be a positive number, not {value!r}")
    return float(value)


def _group(name, entry):
    owner = f"group {name}"
    if not isinstance(entry, dict):
        raise TargetError(f"{owner} must be a table")
    if unknown := sorted(set(entry) - GROUP_KEYS):
        raise TargetError(f"{owner}: unknown entry {', '.join(unknown)}")
    for key in ("devices", "model", "w", "l"):
        if key not in entry:
            raise TargetError(f"{owner} has no {key}")
    devices = entry["devices"]
    if not isinstance(devices, list) or not devices or not all(isinstance(device, str) for device in devices):
        raise TargetError(f"{owner}: devices must be a list of names, not {devices!r}")
    if entry["model"] not in MODELS:
        raise TargetError(f"{owner}: model {entry['model']!r} is not one of {', '.join(MODELS)}")
    rule = entry.get("rule", "level")
    if rule != GROUPS[name]:
        raise TargetError(f"{owner}: rule {rule!r} is not the group's rule {GROUPS[name]!r}")
    level = entry.get("level")
    needs_level = GROUPS[name] in ("level", "equal gm")
    if needs_level and level is None:
        raise TargetError(f"{owner} needs a level, its gm/ID as a fraction of 1/(n U_T)")
    if not needs_level and level is not None:
        raise TargetError(f"{owner} is sized by its rule {GROUPS[name]!r} and takes no level")
    if level is not None:
        level = _number(level, f"{owner}: level")
        if not level < 1:
            raise TargetError(f"{owner}: a level of {level:g} is not under 1, the weak-inversion limit")
    return Group(name, tuple(devices), entry["model"], _number(entry["w"], f"{owner}: w"), _number(entry["l"], f"{owner}: l"),
                 level, rule)


def load(path=TARGETS):
    """Read the design targets, refusing a missing, unknown or garbled entry."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TargetError(f"{path}: {error}") from None
    try:
        if unknown := sorted(set(data) - set(SECTIONS) - {"group"}):
            raise TargetError(f"unknown section {', '.join(unknown)}")
        sections = {}
        for section, keys in SECTIONS.items():
            entry = data.get(section)
            if not isinstance(entry, dict):
                raise TargetError(f"no [{section}] table")
            if unknown := sorted(set(entry) - set(keys)):
                raise TargetError(f"[{section}]: unknown entry {', '.join(unknown)}")
            for key in keys:
                if key not in entry:
                    raise TargetError(f"[{section}] has no {key}")
            sections[section] = {key: _number(entry[key], f"[{section}] {key}") for key in keys}
        groups = data.get("group")
        if not isinstance(groups, dict):
            raise TargetError("no [group.*] tables")
        if missing := sorted(set(GROUPS) - set(groups)):
            raise TargetError(f"no group {', '.join(missing)}")
        if unknown := sorted(set(groups) - set(GROUPS)):
            raise TargetError(f"unknown group {', '.join(unknown)}")
        parsed = {name: _group(name, groups[name]) for name in GROUPS}
        _check(sections, parsed)
    except TargetError as error:
        raise TargetError(f"{path}: {error}") from None
    return Targets(groups=parsed, **sections)


def _check(sections, groups):
    supply = sections["supply"]
    if not supply["low"] < supply["nominal"] < supply["high"]:
        raise TargetError(f"the supply must rise from low to nominal to high, not {supply}")
    compensation = sections["compensation"]
    if not compensation["phase_margin_deg"] < 90:
        raise TargetError(f"a phase margin target of {compensation['phase_margin_deg']:g} deg is not below 90 deg")
    if not compensation["qfg_divider"] < 1:
        raise TargetError(f"the QFG divider {compensation['qfg_divider']:g} must be under 1")
    if not sections["limits"]["saturation_fraction"] < 1:
        raise TargetError(f"the saturation fraction {sections['limits']['saturation_fraction']:g} must be under 1")
    names = [device for group in groups.values() for device in group.devices]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise TargetError(f"devices in more than one group: {', '.join(repeated)}")
