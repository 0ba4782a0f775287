"""ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

from trisub.design import ROOT

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
PASSIVES = ("typ", "low", "high")

# Files of the kit's sections that carry the resistor and capacitor corner, and their low or high forms
PASSIVE_FILES = (("parameters_res_nom", "parameters_res_{}"), ("parameters_cap_nom", "parameters_cap_{}"),
                 ("res_typical__cap_typical", "res_{0}__cap_{0}"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Boltzmann constant over the elementary charge in V/K, from the exact SI values that ngspice's const plot holds
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
ZERO_CELSIUS = 273.15


class SpiceError(RuntimeError):
    pass


def thermal_voltage(temp):
    """kT/q in volts at a temperature in C."""
    return BOLTZMANN_OVER_CHARGE * (temp + ZERO_CELSIUS)


def value(text):
    """A SPICE number such as 50n, 1.2 or 200meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_file():
        raise SpiceError(f"PDK_ROOT must hold {MODELS}")
    return Path(root)


def section(name, passives):
    """One section of the kit's library with its includes as whole paths, its resistors and capacitors at low or high."""
    library = pdk_root() / MODELS
    text = library.read_text()
    found = re.search(rf"(?ms)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\s+{re.escape(name)}\s*$", text)
    if not found:
        raise SpiceError(f"{library} has no section {name}")

    # Swap each nominal passive file for the corner's, and refuse a section that no longer names them
    lines = []
    swaps = dict((old, new.format(passives)) for old, new in PASSIVE_FILES)
    swapped = dict.fromkeys(swaps, 0)
    for line in found.group(1).splitlines():
        include = re.fullmatch(r"\s*\.include\s+\"?([^\s\"]+)\"?\s*", line)
        if not include:
            if line.strip():
                lines.append(line)
            continue
        path = include.group(1)
        for old, new in swaps.items():
            if old in path:
                path = path.replace(old, new)
                swapped[old] += 1
        path = library.parent / path
        if not path.is_file():
            raise SpiceError(f"the section {name} of {library} includes {path}, which is not there")
        lines.append(f".include {path}")
    if missing := [old for old, count in swapped.items() if count == 0]:
        raise SpiceError(f"the section {name} of {library} does not include {', '.join(missing)}")
    return lines


def header(process="tt", temp=27, vdd=None, seed=None, passives="typ"):
    """The model lines that sign-off would add, for a run outside it. A seed draws one mismatch sample.

    Low or high passives expand the kit's section with the resistor and capacitor files of that corner.
    """
    if passives not in PASSIVES:
        raise SpiceError(f"passives must be one of {', '.join(PASSIVES)}, not {passives!r}")
    name = f"{process}_mm" if seed else process
    if passives == "typ":
        lines = [f".lib {pdk_root() / MODELS} {name}"]
    else:
        lines = [f"* section {name} of the kit's library, resistors and capacitors {passives}", *section(name, passives)]
    lines += [f".option seed={seed or 1}", f".temp {temp}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Make a run folder with the .spiceinit that every run of the project uses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def log(folder, name="run"):
    """The file in which run() keeps what ngspice printed."""
    return Path(folder) / f"{name}.out"


def run(deck, folder, name="run"):
    """Run one deck in its own folder, one thread, and return what it printed.

    Any ngspice error, or a run that ends early, raises SpiceError.
    """
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed or not on PATH") from None
    log(folder, name).write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)", line) or "could not find a valid modelname" in line]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder / name}.sp: " + ("; ".join(errors[:3]) or f"exit {done.returncode}"))
    return done.stdout


def figures(text):
    """Every 'name = number' line, the last value of each name."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found


def jobs(requested=None):
    """The number of ngspice runs at once: the count asked for, else TRISUB_JOBS, else one a core that this process may use."""
    if requested is None:
        text = os.environ.get("TRISUB_JOBS")
        if text is None:
            return len(os.sched_getaffinity(0))
        if not re.fullmatch(r"\s*[0-9]+\s*", text) or int(text) < 1:
            raise SpiceError(f"TRISUB_JOBS must be a whole number of at least 1, not {text!r}")
        return int(text)
    if isinstance(requested, bool) or not isinstance(requested, int) or requested < 1:
        raise SpiceError(f"the number of ngspice runs at once must be a whole number of at least 1, not {requested!r}")
    return requested
