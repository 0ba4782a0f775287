"""xschem netlists"""

import argparse
import os
import re
import subprocess
from pathlib import Path

from trisub import design
from trisub.cli import progress

RCFILE = design.ROOT / "xschem" / "xschemrc"
CELLS = design.ROOT / "build" / "netlist"
BENCHES = design.ROOT / "build" / "benches"


class NetlistError(RuntimeError):
    pass


def xschem(schematic, folder, name):
    """Netlist one schematic in batch mode and return the path of the netlist."""
    schematic, folder = Path(schematic), Path(folder)
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    if not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set, so the kit's xschem symbols cannot be found")

    # Create xschem's own folder, without which it exits before netlisting
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)

    folder.mkdir(parents=True, exist_ok=True)
    output = folder / name
    output.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set undo_type memory",
               "-o", str(folder), "-N", name, str(schematic)]
    try:
        done = subprocess.run(command, cwd=design.ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError("xschem is not installed") from None
    (folder / f"{Path(name).stem}.xschem.log").write_text(done.stdout + done.stderr)
    if output.is_file() and (missing := re.findall(r"(?m)^\*\s*(\S+) - +(\S+) +IS MISSING", output.read_text())):
        raise NetlistError(f"xschem found no symbol for {', '.join(f'{instance} ({symbol})' for instance, symbol in missing[:5])} in {schematic}")
    if done.returncode != 0:
        raise NetlistError(f"xschem exited with {done.returncode} on {schematic}: {done.stderr.strip()[-400:]}")
    if not output.is_file() or output.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist {output} from {schematic}: {done.stderr.strip()[-400:]}")
    if problems := [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"(?i)\berror\b|not found|can not", line)]:
        raise NetlistError(f"xschem reported on {schematic}: " + "; ".join(problems[:3]))
    return output


def instance_lines(text):
    """Every instance with its continuation lines joined, keyed by its upper-case name."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("+") and name:
            found[name] += " " + line[1:].strip()
        elif line and line[0].isalpha():
            name = line.split()[0].upper()
            found[name] = line
        else:
            name = None
    return found


def check_cell(text, cell):
    """Refuse a cell netlist that lacks its ports in order or any device with its size."""
    header = re.search(rf"(?m)^\**\.subckt\s+{cell.name}\s+(.*)$", text)
    if not header:
        raise NetlistError(f"the netlist of {cell.name} has no .subckt line")
    if header.group(1).split() != cell.ports:
        raise NetlistError(f"the netlist of {cell.name} has ports {header.group(1).split()}, not {cell.ports}")
    if not re.search(r"(?m)^\**\.ends\b", text):
        raise NetlistError(f"the netlist of {cell.name} has no .ends line")
    instances = instance_lines(text)
    for device in cell.devices:
        line = instances.get(f"X{device.name}".upper())
        if line is None:
            raise NetlistError(f"the netlist of {cell.name} has no instance X{device.name}")
        expected = [*device.nets, f"sky130_fd_pr__{device.unit.model}"]
        if line.split()[1:6] != expected:
            raise NetlistError(f"X{device.name} reads {' '.join(line.split()[1:6])}, not {' '.join(expected)}")
        for key, value in (("W", device.unit.w), ("L", device.unit.l), ("nf", 1), ("m", device.fingers)):
            if not re.search(rf"\b{key}={value:g}(\s|$)", line):
                raise NetlistError(f"X{device.name} does not have {key}={value:g}")
    if len(instances) != len(cell.devices):
        extra = sorted(set(instances) - {f"X{device.name}".upper() for device in cell.devices})
        raise NetlistError(f"the netlist of {cell.name} has instances that the design does not: {extra}")


def check_bench(text):
    """Refuse a bench netlist that does not hold a cell of ours, its supply parameter and its control script."""
    cells = re.findall(r"(?m)^\.subckt\s+(\S+)", text)
    if not cells:
        raise NetlistError("the bench holds no .subckt of a cell")
    if not any(re.search(rf"(?mi)^x\S*\s.*\s{re.escape(name)}\s*$", text) for name in cells):
        raise NetlistError(f"the bench instantiates none of {', '.join(cells)}")
    if "{vdd}" not in text:
        raise NetlistError("the bench does not take its supply from {vdd}")
    if not re.search(r"(?m)^\.control\s*$", text) or not re.search(r"(?m)^\.endc\s*$", text):
        raise NetlistError("the bench has no .control section")
    for banned in (r"^\.lib\b", r"^\.temp\b", r"\bsetseed\b"):
        if re.search(rf"(?mi){banned}", text):
            raise NetlistError(f"the bench must leave models, temperature and seed to sign-off, but has {banned}")


def benches():
    return sorted((design.ROOT / "xschem" / "benches").glob("*.sch"))


def main(argv):
    parser = argparse.ArgumentParser(prog="trisub netlist", description="netlist the schematics and benches with xschem into build/")
    parser.parse_args(argv)
    cell = design.load()
    path = xschem(design.ROOT / "xschem" / f"{cell.name}.sch", CELLS, f"{cell.name}.spice")
    check_cell(path.read_text(), cell)
    progress(f"wrote {path.relative_to(design.ROOT)} with {len(cell.devices)} devices")
    if not benches():
        raise NetlistError("xschem/benches holds no bench schematic")
    for bench in benches():
        path = xschem(bench, BENCHES, f"{bench.stem}.spice")
        check_bench(path.read_text())
        progress(f"wrote {path.relative_to(design.ROOT)}")
    return 0
