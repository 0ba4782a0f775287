"""Mirror network schematic"""

import argparse
import re
from pathlib import Path

from trisub import design, spice
from trisub.cli import progress

SCHEMATIC = design.ROOT / "xschem" / "ota_mirrors.sch"
KIT_SYMBOLS = "sky130A/libs.tech/xschem"
MODELS = ("pfet_01v8_lvt", "nfet_01v8_lvt")
SUPPLIES = ("vdd", "vss")
INPUTS = ("ibias",)

COLUMN = 440
ROW = 160
STUB = 180
GATE_STUB = 60
PORT_PITCH = 40


class SchematicError(ValueError):
    pass


def number(value):
    return f"{value:g}"


def symbol_pins(model):
    """Pin name to (x, y) at the centre of each pin box of a kit symbol."""
    path = spice.pdk_root() / KIT_SYMBOLS / "sky130_fd_pr" / f"{model}.sym"
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"no xschem symbol for {model}: {error}") from None
    pins = {}
    for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text):
        pins[name] = (round((float(x1) + float(x2)) / 2, 3), round((float(y1) + float(y2)) / 2, 3))
    if set(pins) != {"D", "G", "S", "B"}:
        raise SchematicError(f"{path} has pins {sorted(pins)}, not D G S B")
    return pins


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
    for port in cell.ports:
        if cell.ports.count(port) > 1:
            raise SchematicError(f"{cell.name}: the port {port} is listed {cell.ports.count(port)} times")
    if missing := set(cell.ports) - {net for device in cell.devices for net in device.nets}:
        raise SchematicError(f"{cell.name}: ports {sorted(missing)} reach no device")


def label(x, y, net, flip, count):
    return f"C {{lab_pin.sym}} {number(x)} {number(y)} 0 {flip} {{name=l{count} sig_type=std_logic lab={net}}}"


def write(cell, source="design/ota_mirrors.toml"):
    """The text of the xschem schematic of one cell."""
    check(cell)
    pins = {model: symbol_pins(model) for model in {device.unit.model for device in cell.devices}}
    placed = placement(cell)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Written by trisub schematic from {source}. Change the sizes there and run trisub schematic again.}}"
        f" {-2 * COLUMN} -200 0 0 0.5 0.5 {{}}",
        f"T {{{cell.name}: W = unit finger width, nf = 1, mult = fingers}} {-2 * COLUMN} -160 0 0 0.4 0.4 {{}}",
    ]

    # Place the ports in the design's order
    for index, port in enumerate(cell.ports):
        kind = "iopin" if port in SUPPLIES else "ipin" if port in INPUTS else "opin"
        lines.append(f"C {{{kind}.sym}} {-COLUMN} {index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={port}}}")

    # Place the devices and label every pin
    count = 0
    for device, x, y in placed:
        lines.append(
            f"C {{sky130_fd_pr/{device.unit.model}.sym}} {x} {y} 0 0 {{name={device.name}\n"
            f"W={number(device.unit.w)}\nL={number(device.unit.l)}\nnf=1\nmult={device.fingers}\n"
            f"model={device.unit.model}\nspiceprefix=X\n}}"
        )
        for pin, net in zip("DGSB", device.nets):
            pin_x, pin_y = pins[device.unit.model][pin]
            start_x, start_y = x + pin_x, y + pin_y
            end_x = start_x - GATE_STUB if pin_x < 0 else start_x + STUB - pin_x
            lines.append(f"N {number(start_x)} {number(start_y)} {number(end_x)} {number(start_y)} {{lab={net}}}")
            count += 1
            lines.append(label(end_x, start_y, net, 0 if pin_x < 0 else 1, count))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="trisub schematic", description="write the xschem schematic of ota_mirrors from its sizes")
    parser.add_argument("--design", type=Path, default=design.MIRRORS)
    parser.add_argument("--output", type=Path, default=SCHEMATIC)
    args = parser.parse_args(argv)
    cell = design.load(args.design)
    source = args.design.resolve().relative_to(design.ROOT) if args.design.resolve().is_relative_to(design.ROOT) else args.design
    text = write(cell, str(source))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    progress(f"wrote {args.output} with {len(cell.devices)} devices and {len(cell.ports)} ports")
    return 0
