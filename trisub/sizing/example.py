"""The thesis's worked example"""

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from trisub.sizing import equations

UNITS = {
    "": 1, "deg": 1, "pF": 1e-12, "fF": 1e-15, "Ohm": 1, "kOhm": 1e3, "MOhm": 1e6, "uA/V": 1e-6, "nA": 1e-9,
    "mV": 1e-3, "kHz": 1e3, "mV/us": 1e3, "MHz pF/(mA/V)": 1e-3, "MHz pF/mA": 1e-3, "V pF/(us mA)": 1e-3,
}
CLASSES = ("A", "AB")
SCHEMES = ("mcnr", "mcpzc", "vbc", "cbc")

# Keys of each table of the example file
OPERATING_POINT = ("c_load", "phase_margin", "gm1", "gm9", "gm10", "c_a", "r_o1", "n", "v_t")
CURRENTS = ("i_1", "i_branch", "i_vbc", "i_cbc")
COMPENSATION = {"mcnr": ("cc", "rc"), "mcpzc": ("cc", "rc"), "vbc": ("cc", "gm_buffer"), "cbc": ("cc", "gm_buffer")}
BANDWIDTH = ("gbw", "fom_s_transconductance", "fom_s_expression", "fom_s_current")
SIMULATION = ("slew_rise", "slew_fall", "gbw", "i_total", "fom_s", "fom_l")

QUANTITIES = {
    "cc": "C_c", "rc": "R_c", "gm_buffer": "g_mVB or g_mCB", "gbw": "GBW (48)",
    "fom_s_transconductance": "FOM_S (49)", "fom_s_expression": "FOM_S (57 to 60)",
    "fom_s_current": "FOM_S (51)", "fom_s": "FOM_S (51)", "fom_l": "FOM_L (54)",
}


class ExampleError(ValueError):
    pass


@dataclass(frozen=True)
class Printed:
    """A value as the thesis prints it, in SI units, with half a unit of its last digit."""

    text: str
    value: float
    half: float
    unit: str


@dataclass(frozen=True)
class Row:
    source: str
    output_class: str
    scheme: str
    form: str
    quantity: str
    thesis: Printed
    low: float
    high: float

    @property
    def computed(self):
        return (self.low + self.high) / 2

    @property
    def difference_pct(self):
        return 100 * (self.computed - self.thesis.value) / abs(self.thesis.value)

    @property
    def agrees(self):
        """True where the computed range meets the printed value's rounding."""
        margin = self.thesis.half + 1e-12 * abs(self.thesis.value)
        return self.low <= self.thesis.value + margin and self.high >= self.thesis.value - margin


def printed(text):
    match = re.fullmatch(r"\s*([-+]?\d+)(?:\.(\d+))?\s*(.*?)\s*", text) if isinstance(text, str) else None
    if not match or match.group(3) not in UNITS:
        raise ExampleError(f"{text!r} is not a printed value with a known unit ({', '.join(unit for unit in UNITS if unit)})")
    digits = match.group(2) or ""
    scale = UNITS[match.group(3)]
    number = float(match.group(1) + (f".{digits}" if digits else ""))
    return Printed(text.strip(), number * scale, 0.5 * 10.0 ** -len(digits) * scale, match.group(3))


def load(path):
    """The example file with every value parsed; a missing table, key or value is an error."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ExampleError(f"{path}: {error}") from None

    def table(where, keys, parse=printed):
        found = data
        for key in where:
            if not isinstance(found, dict) or key not in found:
                raise ExampleError(f"{path}: no {'.'.join(where)}")
            found = found[key]
        if not isinstance(found, dict):
            raise ExampleError(f"{path}: {'.'.join(where)} is not a table")
        extra = set(found) - set(keys) - {"source"}
        missing = [key for key in keys if key not in found]
        if missing or extra:
            raise ExampleError(f"{path}: {'.'.join(where)} " + (f"lacks {', '.join(missing)}" if missing else f"has unknown {', '.join(sorted(extra))}"))
        try:
            return {key: parse(found[key]) for key in keys}
        except ExampleError as error:
            raise ExampleError(f"{path}: {'.'.join(where)}: {error}") from None

    def source(name):
        text = data.get(name, {}).get("source") if isinstance(data.get(name), dict) else None
        if not isinstance(text, str) or not text:
            raise ExampleError(f"{path}: {name} names no source")
        return text

    example = {"sources": {name: source(name) for name in ("operating_point", "currents", "compensation", "bandwidth", "simulation")}}
    example["operating_point"] = table(["operating_point"], OPERATING_POINT)
    example["currents"] = table(["currents"], CURRENTS)
    example["compensation"] = {output_class: {scheme: table(["compensation", output_class, scheme], keys)
                                              for scheme, keys in COMPENSATION.items()} for output_class in CLASSES}
    example["bandwidth"] = {name: {output_class: table(["bandwidth", name, output_class], SCHEMES) for output_class in CLASSES}
                            for name in BANDWIDTH}
    example["simulation"] = {name: table(["simulation", name], SCHEMES) for name in SIMULATION}
    return example


def bounds(function, values):
    """Least and greatest of each result of function over every corner of the printed values' rounding.

    function returns a dict of results; each comes back as a (least, greatest) pair.
    """
    low, high = {}, {}
    for corner in itertools.product(*[(value.value - value.half, value.value + value.half) for value in values]):
        for key, result in function(*corner).items():
            low[key] = min(low.get(key, result), result)
            high[key] = max(high.get(key, result), result)
    return {key: (low[key], high[key]) for key in low}


def transconductance_form(gm1, gm2, point):
    """Each scheme's Miller or Buffered result from Table X."""
    load_c, phase, c_a, r_o1 = (point[name] for name in ("c_load", "phase_margin", "c_a", "r_o1"))
    return {"mcnr": equations.mcnr(gm1, gm2, load_c, phase), "mcpzc": equations.mcpzc(gm1, gm2, load_c, c_a, phase),
            "vbc": equations.vbc(gm1, gm2, load_c, c_a, phase), "cbc": equations.cbc(gm1, gm2, load_c, c_a, r_o1, phase)}


def current_form(i1, i2, point):
    """Each scheme's Miller or Buffered result from Table XI."""
    load_c, phase, c_a, r_o1, n, v_t = (point[name] for name in ("c_load", "phase_margin", "c_a", "r_o1", "n", "v_t"))
    return {"mcnr": equations.mcnr_current(i1, i2, load_c, phase, n, v_t),
            "mcpzc": equations.mcpzc_current(i1, i2, load_c, c_a, phase, n, v_t),
            "vbc": equations.vbc_current(i1, i2, load_c, c_a, phase, n, v_t),
            "cbc": equations.cbc_current(i1, i2, load_c, c_a, r_o1, phase, n, v_t)}


def compare(example):
    """Every value of the example's tables beside the module's own."""
    point = {name: value.value for name, value in example["operating_point"].items()}
    currents = {name: value.value for name, value in example["currents"].items()}
    sources = example["sources"]
    n, v_t, load_c, phase, c_a = (point[name] for name in ("n", "v_t", "c_load", "phase_margin", "c_a"))
    rows = []

    # Compensation from the operating point, in both forms. The transconductances, C_A and r_o1 were
    # simulated and carry their printed rounding; C_L, Phi, n and v_t are design constants
    def compensation(output_class, gm1, gm9, gm10, c_a, r_o1):
        values = dict(point, c_a=c_a, r_o1=r_o1)
        gm2 = equations.second_stage_gm(gm9) if output_class == "A" else equations.second_stage_gm(gm9, gm10)

        # The thesis gives no currents for this table, so take those at which its n and v_t give its
        # transconductances; M9 and M10 carry one current, taken at the mean of their two values
        branch_gm = gm9 if output_class == "A" else (gm9 + gm10) / 2
        i2 = equations.second_stage_current(branch_gm * n * v_t, output_class)
        forms = {"transconductance": transconductance_form(gm1, gm2, values), "current": current_form(gm1 * n * v_t, i2, values)}
        return {(form, scheme, key): getattr(network, key) for form, schemes in forms.items()
                for scheme, network in schemes.items() for key in COMPENSATION[scheme]}

    simulated = [example["operating_point"][name] for name in ("gm1", "gm9", "gm10", "c_a", "r_o1")]
    for output_class in CLASSES:
        ranges = bounds(lambda *values: compensation(output_class, *values), simulated)
        for (form, scheme, key), (low, high) in ranges.items():
            rows.append(Row(sources["compensation"], output_class, scheme, form, key,
                            example["compensation"][output_class][scheme][key], low, high))

    # Bandwidth and figures of merit from the stage currents
    gm1 = equations.transconductance(currents["i_1"], n, v_t)
    branch_gm = equations.transconductance(currents["i_branch"], n, v_t)
    buffer_currents = {"mcnr": 0, "mcpzc": 0, "vbc": currents["i_vbc"], "cbc": currents["i_cbc"]}
    ratio = currents["i_1"] / currents["i_branch"]
    for output_class in CLASSES:
        i2 = equations.second_stage_current(currents["i_branch"], output_class)
        for scheme, network in current_form(currents["i_1"], i2, point).items():
            gbw = equations.gbw(gm1, network.cc)
            buffer_gm = network.gm_buffer if isinstance(network, equations.Buffered) else 0
            expression = {
                "mcnr": lambda: equations.fom_mcnr(ratio, phase, output_class),
                "mcpzc": lambda: equations.fom_mcpzc(ratio, load_c, c_a, phase, output_class),
                "vbc": lambda: equations.fom_vbc(ratio, load_c, c_a, phase, output_class),
                "cbc": lambda: equations.fom_cbc(ratio, load_c, c_a, phase, output_class),
            }[scheme]()
            results = {
                "gbw": gbw,
                "fom_s_transconductance": equations.fom_s(gbw, load_c, gm1 + branch_gm + buffer_gm),
                "fom_s_expression": expression,
                "fom_s_current": equations.fom_s_current(gbw, load_c, currents["i_1"] + currents["i_branch"] + buffer_currents[scheme]),
            }
            for name, result in results.items():
                rows.append(Row(sources["bandwidth"], output_class, scheme, "current", name,
                                example["bandwidth"][name][output_class][scheme], result, result))

    # Figures of merit of the simulated class-A amplifiers, through the rounding of the printed figures
    figures = example["simulation"]
    for scheme in SCHEMES:
        ranges = bounds(lambda rise, fall, gbw, total: {
            "fom_s": equations.fom_s_current(gbw, load_c, total),
            "fom_l": equations.fom_l(equations.mean_slew(rise, fall), load_c, total),
        }, [figures[name][scheme] for name in ("slew_rise", "slew_fall", "gbw", "i_total")])
        for name, (low, high) in ranges.items():
            rows.append(Row(sources["simulation"], "A", scheme, "", name, figures[name][scheme], low, high))
    return rows


def shown(value, unit):
    return f"{value / UNITS[unit]:.5g} {unit}".strip()


def report(rows, command):
    """The side-by-side text that doc/ keeps."""
    lines = [f"Generated by '{command}' (trisub/sizing/example.py); do not edit.", ""]
    header = ("Source", "Class", "Scheme", "Form", "Quantity", "Thesis", "Computed", "Difference", "Within rounding")
    table = [header]
    for row in rows:
        computed = shown(row.computed, row.thesis.unit) if row.low == row.high else \
            f"{shown(row.low, row.thesis.unit).split()[0]} to {shown(row.high, row.thesis.unit)}"
        table.append((row.source, row.output_class, row.scheme.upper(), row.form or "-", QUANTITIES[row.quantity],
                      row.thesis.text, computed, f"{row.difference_pct:+.3f} %", "yes" if row.agrees else "NO"))
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]

    agreeing = [row for row in rows if row.agrees]
    misses = [row for row in rows if not row.agrees]
    largest = max(agreeing, key=lambda row: abs(row.difference_pct)) if agreeing else None
    lines += ["", f"{len(agreeing)} of {len(rows)} values lie within the rounding of their table."]
    if largest:
        lines.append(f"Largest difference among them: {largest.difference_pct:+.3f} % "
                     f"({largest.source}, class {largest.output_class}, {largest.scheme.upper()}, {QUANTITIES[largest.quantity]}).")
    for row in misses:
        lines.append(f"Miss: {row.source}, class {row.output_class}, {row.scheme.upper()}, {QUANTITIES[row.quantity]}: "
                     f"thesis {row.thesis.text}, computed {shown(row.computed, row.thesis.unit)} ({row.difference_pct:+.2f} %).")
    return "\n".join(lines) + "\n"

