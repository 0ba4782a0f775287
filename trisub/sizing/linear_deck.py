"""Small-signal network in ngspice"""

import math
import re
import tomllib
from pathlib import Path

from trisub import spice
from trisub.design import ROOT
from trisub.sizing.equations import EquationError, checked
from trisub.sizing.prediction import GBW_FREQUENCY, PredictionError, Stage

FOLDER = ROOT / "build" / "sizing" / "linear"
FIGURES = ("gain_db", "gbw_hz", "ugf_hz", "pm_deg")
POINTS_PER_DECADE = 1000

# Limits that the model must hold against ngspice
UGF_TOLERANCE_PCT = 1.0
PM_TOLERANCE_DEG = 0.5

# Keys of a design point file
REQUIRED = {"gm1", "ro1", "ca", "gm2", "ro2", "cl", "name"}
OPTIONAL = {"mirror_pole", "cc_scale", "rc_scale"}
COMPENSATION = {"cc", "rc"}


def sweep(stage, cc, rc):
    """Decade edges from far below the first pole to far above every corner of the network."""
    time_constants = [stage.ro1 * stage.ca, stage.ro2 * stage.cl,
                      cc * (rc + stage.ro1 + stage.ro2 + stage.gm2 * stage.ro1 * stage.ro2)]
    corners = [stage.gm1 / cc, stage.gm2 / stage.ca, stage.gm2 / stage.cl, 1 / (rc * stage.ca), 1 / (rc * cc)]
    if stage.mirror_pole:
        time_constants.append(1 / (2 * math.pi * stage.mirror_pole))
        corners.append(2 * math.pi * stage.mirror_pole)

    # Keep the first pole three decades in and the GBW reading inside
    first_pole = 1 / (2 * math.pi * sum(time_constants))
    low = min(first_pole / 1e3, GBW_FREQUENCY / 10)
    high = max(corners) / (2 * math.pi) * 1e3
    return 10.0 ** math.floor(math.log10(low)), 10.0 ** math.ceil(math.log10(high))


def deck(stage, cc, rc):
    cc, rc = checked(cc=cc, rc=rc)
    cc, rc = cc * stage.cc_scale, rc * stage.rc_scale
    low, high = sweep(stage, cc, rc)
    half = stage.gm1 / 2
    lines = [f"OTA small-signal network {stage.name}", "vin in 0 dc 0 ac 1"]

    # Add the first stage, half of it through the mirror where there is one
    if stage.mirror_pole:
        lines += [f"gfeed 0 mirror in 0 {half:.12g}",
                  f"gdiode mirror 0 mirror 0 {stage.gm1:.12g}",
                  f"cmirror mirror 0 {stage.gm1 / (2 * math.pi * stage.mirror_pole):.12g}",
                  f"gcopy a 0 mirror 0 {stage.gm1:.12g}",
                  f"gdirect a 0 in 0 {half:.12g}"]
    else:
        lines.append(f"gfirst a 0 in 0 {stage.gm1:.12g}")
    lines += [f"ro1 a 0 {stage.ro1:.12g}", f"ca a 0 {stage.ca:.12g}"]

    # Add the compensation and the second stage
    lines += [f"rc a middle {rc:.12g}",
              f"cc middle out {cc:.12g}",
              f"gsecond out 0 a 0 {stage.gm2:.12g}",
              f"ro2 out 0 {stage.ro2:.12g}",
              f"cl out 0 {stage.cl:.12g}"]

    # Measure the figures on vectors made with let
    # cph gives radians here because the .spiceinit leaves units unset.
    lines += [f".ac dec {POINTS_PER_DECADE} {low:g} {high:g}",
              ".control",
              "run",
              "let gain = vdb(out)",
              "let product = mag(v(out)) * real(frequency)",
              "let phase = 180 + cph(v(out)) * 180 / pi",
              f"meas ac gain_db find gain at={low:g}",
              f"meas ac gbw_hz find product at={GBW_FREQUENCY:g}",
              "meas ac ugf_hz when gain=0 fall=1",
              "meas ac pm_deg find phase when gain=0 fall=1",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read(text):
    """The four figures from ngspice's output; a missing, garbled or infinite one raises PredictionError."""
    found = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise PredictionError(f"ngspice printed no {name}")
        for line in lines:
            parsed = spice.figures(line)
            if name not in parsed:
                raise PredictionError(f"ngspice printed a garbled {name}: {line.strip()!r}")
            if not math.isfinite(parsed[name]):
                raise PredictionError(f"ngspice printed {name} = {parsed[name]}, which is not finite")
            found[name] = parsed[name]
    return found


def simulate(stage, cc, rc, folder):
    return read(spice.run(deck(stage, cc, rc), folder, "ac"))


def load_point(path):
    """(Stage, C_c, R_c) from a TOML file with a [stage] and a [compensation] table."""
    path = Path(path)

    def fault(message):
        return PredictionError(f"{path}: {message}")

    # Read the file
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise fault(f"cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise fault(f"is not valid TOML ({error})") from None

    # Check the tables and their keys
    if set(data) != {"stage", "compensation"}:
        extra = sorted(set(data) - {"stage", "compensation"})
        missing = sorted({"stage", "compensation"} - set(data))
        raise fault(f"unknown key {extra[0]}" if extra else f"has no [{missing[0]}] table")
    stage, compensation = data["stage"], data["compensation"]
    for table, required, optional in (("stage", REQUIRED, OPTIONAL), ("compensation", COMPENSATION, set())):
        if not isinstance(data[table], dict):
            raise fault(f"{table} must be a table")
        keys = set(data[table])
        if required - keys:
            raise fault(f"[{table}] has no {sorted(required - keys)[0]}")
        if keys - required - optional:
            raise fault(f"[{table}] has an unknown key {sorted(keys - required - optional)[0]}")

    # Check the values
    if not isinstance(stage["name"], str):
        raise fault(f"[stage] name must be a string, not {stage['name']!r}")
    for table, values in (("stage", stage), ("compensation", compensation)):
        for key, number in values.items():
            if key != "name" and (isinstance(number, bool) or not isinstance(number, (int, float))):
                raise fault(f"[{table}] {key} must be a number, not {number!r}")
    try:
        cc, rc = checked(cc=compensation["cc"], rc=compensation["rc"])
        return Stage(**stage), cc, rc
    except (EquationError, PredictionError) as error:
        raise fault(str(error)) from None


def compare(prediction, simulated):
    """Prediction minus simulation: UGF, gain and GBW in percent of the simulation, phase margin in degrees."""
    def percent(predicted, measured):
        return (predicted / measured - 1) * 100

    return {"ugf_pct": percent(prediction.ugf_hz, simulated["ugf_hz"]),
            "pm_deg": prediction.pm_deg - simulated["pm_deg"],
            "gain_pct": percent(prediction.gain, 10 ** (simulated["gain_db"] / 20)),
            "gbw_pct": percent(prediction.gbw_hz, simulated["gbw_hz"])}


def agrees(errors):
    return abs(errors["ugf_pct"]) <= UGF_TOLERANCE_PCT and abs(errors["pm_deg"]) <= PM_TOLERANCE_DEG
