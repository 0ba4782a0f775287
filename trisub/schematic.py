"""Cell schematics and symbols"""

import argparse
import re
import shutil
from pathlib import Path

from trisub import design, spice
from trisub.cli import progress

XSCHEM = design.ROOT / "xschem"
SCHEMATIC = XSCHEM / "ota_mirrors.sch"
KIT_SYMBOLS = "sky130A/libs.tech/xschem"
MODELS = ("pfet_01v8_lvt", "nfet_01v8_lvt")
CAPACITORS = ("cap_mim_m3_1",)
RESISTORS = ("res_xhigh_po_0p35",)
SUPPLIES = ("vdd", "vss")

# Kit symbols' pins in the order of the design's nets. xschem lists a symbol's pins in the
# order they are drawn, so the resistor's M end comes first in the netlist.
PINS = {
    "pfet_01v8_lvt": ("D", "G", "S", "B"),
    "nfet_01v8_lvt": ("D", "G", "S", "B"),
    "cap_mim_m3_1": ("c0", "c1"),
    "res_xhigh_po_0p35": ("M", "P", "B"),
}

# Ports driven from outside each cell, the rest being outputs
INPUTS = {
    "ota_core": ("inp", "inn", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw"),
    "ota": ("inp", "inn", "ibias"),
}
DEFAULT_INPUTS = ("ibias",)

COLUMN = 440
ROW = 160
STUB = 180
GATE_STUB = 60
PORT_PITCH = 40
PASSIVE_PITCH = 200
INSTANCE_STUB = 40
SYMBOL_PITCH = 20


class SchematicError(ValueError):
    pass


def number(value):
    return f"{value:g}"


def pins_of(text):
    """Pin name to (x, y) at the centre of each pin box, in the order the symbol draws them."""
    pins = {}
    for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text):
        pins[name] = (round((float(x1) + float(x2)) / 2, 3), round((float(y1) + float(y2)) / 2, 3))
    return pins


def symbol_pins(model):
    """Pins of a kit symbol, refused unless they are the ones the design's nets go on, in that order."""
    path = spice.pdk_root() / KIT_SYMBOLS / "sky130_fd_pr" / f"{model}.sym"
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"no xschem symbol for {model}: {error}") from None
    pins = pins_of(text)
    if tuple(pins) != PINS[model]:
        raise SchematicError(f"{path} has pins {' '.join(pins)}, not {' '.join(PINS[model])}")
    return pins


def direction(cell_name, port):
    if port in SUPPLIES:
        return "inout"
    return "in" if port in INPUTS.get(cell_name, DEFAULT_INPUTS) else "out"


def branches(cell):
    """Devices grouped into columns, joined through drains and sources off the rails."""
    rails = {device.bulk for device in cell.devices} | set(SUPPLIES)
    group = {device.name: index for index, device in enumerate(cell.devices)}

    # Merge groups that share a drain or source net
    changed = True
    while changed:
        changed = False
        for first in cell.devices:
            for second in cell.devices:
                shared = {first.drain, first.source} & {second.drain, second.source} - rails
                if shared and group[first.name] != group[second.name]:
                    low = min(group[first.name], group[second.name])
                    high = max(group[first.name], group[second.name])
                    group = {name: low if value == high else value for name, value in group.items()}
                    changed = True

    columns = {}
    for device in cell.devices:
        columns.setdefault(group[device.name], []).append(device)
    return list(columns.values())


def depth(device, column, rails):
    """How many devices of the same type lie between this one and its rail."""
    steps = 0
    source = device.source
    seen = {device.name}
    while source not in rails:
        feeding = [other for other in column if other.drain == source and other.unit.kind == device.unit.kind and other.name not in seen]
        if not feeding:
            break
        seen.add(feeding[0].name)
        source = feeding[0].source
        steps += 1
    return steps


def placement(cell):
    """(device, x, y) with PMOS stacks hanging from the top and NMOS stacks standing on the bottom."""
    if not cell.devices:
        return []
    rails = {device.bulk for device in cell.devices} | set(SUPPLIES)
    columns = branches(cell)
    stacks = []
    for column in columns:
        order = {device.name: index for index, device in enumerate(column)}
        pmos = sorted((device for device in column if device.unit.kind == "pmos"), key=lambda device: (depth(device, column, rails), order[device.name]))
        nmos = sorted((device for device in column if device.unit.kind == "nmos"), key=lambda device: (depth(device, column, rails), order[device.name]))
        stacks.append((pmos, nmos))
    pmos_rows = max(len(pmos) for pmos, _ in stacks)
    nmos_rows = max(len(nmos) for _, nmos in stacks)
    placed = []
    for index, (pmos, nmos) in enumerate(stacks):
        x = index * COLUMN
        for row, device in enumerate(pmos):
            placed.append((device, x, row * ROW))
        for row, device in enumerate(nmos):
            placed.append((device, x, (pmos_rows + nmos_rows - 1 - row) * ROW))
    return placed


def check(cell):
    for device in cell.devices:
        if device.unit.model not in MODELS:
            raise SchematicError(f"{device.name}: model {device.unit.model} has no symbol here (use {' or '.join(MODELS)})")
    for capacitor in cell.capacitors:
        if capacitor.model not in CAPACITORS:
            raise SchematicError(f"{capacitor.name}: capacitor model {capacitor.model} has no symbol here (use {' or '.join(CAPACITORS)})")
    for resistor in cell.resistors:
        if resistor.model not in RESISTORS:
            raise SchematicError(f"{resistor.name}: resistor model {resistor.model} has no symbol here (use {' or '.join(RESISTORS)})")
    for port in cell.ports:
        if cell.ports.count(port) > 1:
            raise SchematicError(f"{cell.name}: the port {port} is listed {cell.ports.count(port)} times")
    if missing := set(cell.ports) - {net for element in cell.elements() for net in element.nets}:
        raise SchematicError(f"{cell.name}: ports {sorted(missing)} reach no device")


def label(x, y, net, orientation, count):
    return f"C {{lab_pin.sym}} {number(x)} {number(y)} {orientation} {{name=l{count} sig_type=std_logic lab={net}}}"


def wire(x, y, pin, net, count, side=STUB, stub=GATE_STUB):
    """A wire from one pin of a symbol placed at (x, y) to a label: side pins outwards, end pins up or down."""
    pin_x, pin_y = pin
    start_x, start_y = x + pin_x, y + pin_y
    end_x, end_y = start_x, start_y
    if pin_x < 0:
        end_x, orientation = start_x - stub, "0 0"
    elif pin_x > 0:
        end_x, orientation = start_x + side - pin_x, "0 1"
    elif pin_y < 0:
        end_y, orientation = start_y - stub, "1 0"
    else:
        end_y, orientation = start_y + stub, "3 0"
    return [
        f"N {number(start_x)} {number(start_y)} {number(end_x)} {number(end_y)} {{lab={net}}}",
        label(end_x, end_y, net, orientation, count),
    ]


def header(source, title):
    return [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Written by trisub schematic from {source}. Change the sizes there and run trisub schematic again.}}"
        f" {-2 * COLUMN} -200 0 0 0.5 0.5 {{}}",
        f"T {{{title}}} {-2 * COLUMN} -160 0 0 0.4 0.4 {{}}",
    ]


def port_pins(cell_name, ports):
    """Port instances in the design's order, which sets the order of the netlist's .subckt line."""
    lines = []
    for index, port in enumerate(ports):
        kind = {"inout": "iopin", "in": "ipin", "out": "opin"}[direction(cell_name, port)]
        lines.append(f"C {{{kind}.sym}} {-COLUMN} {index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={port}}}")
    return lines


def write(cell, source="design/ota_mirrors.toml"):
    """The text of the xschem schematic of one cell."""
    check(cell)
    models = {device.unit.model for device in cell.devices} | {element.model for element in cell.capacitors + cell.resistors}
    pins = {model: symbol_pins(model) for model in models}
    placed = placement(cell)
    lines = header(source, f"{cell.name}: W = unit finger width, nf = 1, mult = fingers")
    lines += port_pins(cell.name, cell.ports)

    # Place the devices and label every pin
    count = 0
    for device, x, y in placed:
        lines.append(
            f"C {{sky130_fd_pr/{device.unit.model}.sym}} {x} {y} 0 0 {{name={device.name}\n"
            f"W={number(device.unit.w)}\nL={number(device.unit.l)}\nnf=1\nmult={device.fingers}\n"
            f"model={device.unit.model}\nspiceprefix=X\n}}"
        )
        for pin, net in zip(PINS[device.unit.model], device.nets):
            count += 1
            lines += wire(x, y, pins[device.unit.model][pin], net, count)

    # Place the capacitors and resistors in a row to the right of the devices
    left = max((x for _, x, _ in placed), default=-COLUMN) + COLUMN
    passives = []
    for capacitor in cell.capacitors:
        passives.append((capacitor, f"model={capacitor.model}\nW={number(capacitor.w)}\nL={number(capacitor.l)}\nMF=1\nspiceprefix=X"))
    for resistor in cell.resistors:
        passives.append((resistor, f"L={number(resistor.l)}\nmodel={resistor.model}\nspiceprefix=X\nmult=1"))
    for index, (element, attributes) in enumerate(passives):
        x = left + index * PASSIVE_PITCH
        lines.append(f"C {{sky130_fd_pr/{element.model}.sym}} {x} 0 0 0 {{name={element.name}\n{attributes}\n}}")
        for pin, net in zip(PINS[element.model], element.nets):
            count += 1
            lines += wire(x, 0, pins[element.model][pin], net, count)
    return "\n".join(lines) + "\n"


def write_symbol(cell_name, ports, source):
    """The text of a cell's symbol: supplies and inputs on the left, outputs on the right, pins in port order."""
    if len(set(ports)) != len(ports):
        raise SchematicError(f"{cell_name}: a port is listed twice in {ports}")
    inputs = [port for port in ports if direction(cell_name, port) == "in"]
    left = [port for port in ("vdd",) if port in ports] + inputs + [port for port in ("vss",) if port in ports]
    right = [port for port in ports if direction(cell_name, port) == "out"]
    half = SYMBOL_PITCH * (max(len(left), len(right)) - 1) / 2
    height = half + SYMBOL_PITCH

    # Spread each side's pins over the same height
    place = {}
    for side, sign in ((left, -1), (right, 1)):
        for index, port in enumerate(side):
            place[port] = (sign, -half + index * 2 * half / (len(side) - 1) if len(side) > 1 else 0)

    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Written by trisub schematic from {source}. Change the ports there and run trisub schematic again.}}"
        f" -80 {number(-height - 40)} 0 0 0.2 0.2 {{hide=instance}}",
        f"L 4 -80 {number(-height)} 80 {number(-height)} {{}}",
        f"L 4 80 {number(-height)} 80 {number(height)} {{}}",
        f"L 4 80 {number(height)} -80 {number(height)} {{}}",
        f"L 4 -80 {number(height)} -80 {number(-height)} {{}}",
    ]
    for port in ports:
        sign, y = place[port]
        lines += [
            f"B 5 {number(sign * 100 - 2.5)} {number(y - 2.5)} {number(sign * 100 + 2.5)} {number(y + 2.5)} {{name={port} dir={direction(cell_name, port)}}}",
            f"L 7 {min(sign * 100, sign * 80)} {number(y)} {max(sign * 100, sign * 80)} {number(y)} {{}}",
            f"T {{{port}}} {sign * 75} {number(y - 6)} 0 {0 if sign < 0 else 1} 0.2 0.2 {{}}",
        ]
    lines += [
        f"T {{@symname}} 0 {number(-height - 20)} 0 0 0.3 0.3 {{hcenter=true}}",
        f"T {{@name}} 0 {number(height + 5)} 0 0 0.3 0.3 {{hcenter=true}}",
    ]
    return "\n".join(lines) + "\n"


def write_ota(ota, symbols, source):
    """The text of the top-level schematic, its cells' symbols joined by net name."""
    for port in ota.ports:
        if ota.ports.count(port) > 1:
            raise SchematicError(f"{ota.name}: the port {port} is listed {ota.ports.count(port)} times")
    lines = header(source, f"{ota.name}: " + " and ".join(f"{cell.name} as {instance}" for instance, cell in ota.instances.items()))
    lines += port_pins(ota.name, ota.ports)

    # Place the instances side by side and label every pin with its net
    count = 0
    for index, (instance, cell) in enumerate(ota.instances.items()):
        pins = pins_of(symbols[cell.name])
        if list(pins) != cell.ports:
            raise SchematicError(f"{cell.name}.sym has pins {' '.join(pins)}, not the ports of {cell.name}: {' '.join(cell.ports)}")
        x = index * COLUMN
        lines.append(f"C {{{cell.name}.sym}} {x} 0 0 0 {{name={instance}}}")
        for port, pin in pins.items():
            count += 1
            lines += wire(x, 0, pin, port, count, side=abs(pin[0]) + INSTANCE_STUB, stub=INSTANCE_STUB)
    return "\n".join(lines) + "\n"


def write_all(mirrors_path=design.MIRRORS, core_path=design.CORE, folder=XSCHEM, sources=None):
    """Write the schematics of ota_mirrors, ota_core and ota and the symbols of ota_core and ota, and return their paths.

    sources names the two design tables in the schematics' headers where they are read from a staging copy.
    """
    folder = Path(folder)
    ota = design.load_ota(mirrors_path, core_path)
    mirrors, core = ota.instances["xmirrors"], ota.instances["xcore"]
    mirrors_source, core_source = sources or (design.relative(mirrors_path), design.relative(core_path))

    # Build every text before writing any, so a refused table leaves the folder as it was
    try:
        mirrors_symbol = (XSCHEM / f"{mirrors.name}.sym").read_text()
    except OSError as error:
        raise SchematicError(f"no symbol of {mirrors.name}: {error}") from None
    texts = {
        f"{mirrors.name}.sch": write(mirrors, mirrors_source),
        f"{core.name}.sch": write(core, core_source),
        f"{core.name}.sym": write_symbol(core.name, core.ports, core_source),
        f"{ota.name}.sym": write_symbol(ota.name, ota.ports, f"{mirrors_source} and {core_source}"),
    }
    symbols = {mirrors.name: mirrors_symbol, core.name: texts[f"{core.name}.sym"]}
    texts[f"{ota.name}.sch"] = write_ota(ota, symbols, f"{mirrors_source} and {core_source}")

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        (folder / name).write_text(text)
        written.append(folder / name)

    # Copy the drawn symbol of ota_mirrors, which xschem would otherwise take from the project with its schematic
    if folder.resolve() != XSCHEM.resolve():
        shutil.copyfile(XSCHEM / f"{mirrors.name}.sym", folder / f"{mirrors.name}.sym")
        written.append(folder / f"{mirrors.name}.sym")
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="trisub schematic", description="write the xschem schematics of ota_mirrors, ota_core and ota, and the symbols of ota_core and ota, from their sizes")
    parser.add_argument("--design", type=Path, default=design.MIRRORS, help="sizes of ota_mirrors (default design/ota_mirrors.toml)")
    parser.add_argument("--core", type=Path, default=design.CORE, help="sizes of ota_core (default design/ota_core.toml)")
    parser.add_argument("--output", type=Path, default=XSCHEM, help="folder for the schematics and symbols (default xschem)")
    args = parser.parse_args(argv)
    for path in write_all(args.design, args.core, args.output):
        progress(f"wrote {design.relative(path)}")
    return 0
