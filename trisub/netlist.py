"""xschem netlists"""

import argparse
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from trisub import design
from trisub.cli import progress

XSCHEM = design.ROOT / "xschem"
RCFILE = XSCHEM / "xschemrc"
CELLS = design.ROOT / "build" / "netlist"
BENCHES = design.ROOT / "build" / "benches"
SYMBOLS = "sky130A/libs.tech/xschem"


class NetlistError(RuntimeError):
    pass


def tools():
    """Refuse to netlist without xschem on the path or the kit's xschem setup and symbols under PDK_ROOT."""
    if not shutil.which("xschem"):
        raise NetlistError("xschem is not installed or not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's xschem symbols cannot be found")
    symbols = Path(root) / SYMBOLS
    if not (symbols / "xschemrc").is_file() or not (symbols / "sky130_fd_pr").is_dir():
        raise NetlistError(f"PDK_ROOT is {root}, which holds no xschemrc and sky130_fd_pr symbols in {SYMBOLS}")


def xschem(schematic, folder, name):
    """Netlist one schematic in batch mode and return the path of the netlist."""
    schematic, folder = Path(schematic), Path(folder)
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    tools()

    # Create xschem's own folder, without which it exits before netlisting
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)

    folder.mkdir(parents=True, exist_ok=True)
    output = folder / name
    output.unlink(missing_ok=True)

    # Search the schematic's own folder first, because xschem otherwise takes a cell's symbol and
    # schematic from the project even when a newer copy lies beside the top level
    setup = f'set undo_type memory; set XSCHEM_LIBRARY_PATH "{schematic.parent.resolve()}:$XSCHEM_LIBRARY_PATH"'
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", setup,
               "-o", str(folder), "-N", name, str(schematic)]
    try:
        done = subprocess.run(command, cwd=design.ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError("xschem is not installed") from None
    (folder / f"{Path(name).stem}.xschem.log").write_text(done.stdout + done.stderr)
    if output.is_file() and (missing := re.findall(r"(?m)^\*\s*(\S+) - +(\S+) +IS MISSING", output.read_text())):
        raise NetlistError(f"xschem found no symbol for {', '.join(f'{instance} ({symbol})' for instance, symbol in missing[:5])} in {schematic}")
    said = f": {done.stderr.strip()[-400:]}" if done.stderr.strip() else ", with no message"
    if done.returncode != 0:
        raise NetlistError(f"xschem exited with {done.returncode} on {schematic}{said}")
    if not output.is_file() or output.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist {output.name} from {schematic}{said}")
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


def subcircuit(text, name):
    """The ports and the body of one .subckt of a netlist, commented out or not."""
    header = re.search(rf"(?m)^\**\.subckt\s+{re.escape(name)}(?=\s|$)(.*)$", text)
    if not header:
        raise NetlistError(f"the netlist of {name} has no .subckt line")
    end = re.compile(r"(?m)^\**\.(ends|subckt)\b").search(text, header.end())
    if not end or end.group(1) != "ends":
        raise NetlistError(f"the netlist of {name} has no .ends line")
    return header.group(1).split(), text[header.end():end.start()]


def parameters(line, key):
    """Every value given to one parameter on an instance line."""
    return re.findall(rf"(?<![\w.]){re.escape(key)}=(\S+)", line)


def check_instance(instances, cell_name, name, nets, model, sizes):
    """Refuse an instance that is missing, on other nets or another model, or with a size other than one given once."""
    line = instances.get(f"X{name}".upper())
    if line is None:
        raise NetlistError(f"the netlist of {cell_name} has no instance X{name}")
    expected = [*nets, f"sky130_fd_pr__{model}"]
    found = line.split()[1:len(expected) + 1]
    if found != expected:
        raise NetlistError(f"X{name} reads {' '.join(found)}, not {' '.join(expected)}")
    for key, value in sizes:
        if parameters(line, key) != [f"{value:g}"]:
            raise NetlistError(f"X{name} does not have {key}={value:g}")


def check_cell(text, cell):
    """Refuse a cell netlist that lacks its ports in order or any device, capacitor or resistor with its size."""
    ports, body = subcircuit(text, cell.name)
    if ports != cell.ports:
        raise NetlistError(f"the netlist of {cell.name} has ports {ports}, not {cell.ports}")
    instances = instance_lines(body)
    expected = []
    for device in cell.devices:
        sizes = (("W", device.unit.w), ("L", device.unit.l), ("nf", 1), ("m", device.fingers))
        expected.append((device.name, device.nets, device.unit.model, sizes))
    for capacitor in cell.capacitors:
        sizes = (("W", capacitor.w), ("L", capacitor.l), ("MF", 1), ("m", 1))
        expected.append((capacitor.name, capacitor.nets, capacitor.model, sizes))
    for resistor in cell.resistors:
        sizes = (("L", resistor.l), ("mult", 1), ("m", 1))
        expected.append((resistor.name, resistor.nets, resistor.model, sizes))
    for name, nets, model, sizes in expected:
        check_instance(instances, cell.name, name, nets, model, sizes)
    if extra := sorted(set(instances) - {f"X{name}".upper() for name, *_ in expected}):
        raise NetlistError(f"the netlist of {cell.name} has instances that the design does not: {extra}")


def check_ota(text, ota):
    """Refuse a top-level netlist that lacks its ports in order, either cell instance on its nets, or either cell."""
    ports, body = subcircuit(text, ota.name)
    if ports != ota.ports:
        raise NetlistError(f"the netlist of {ota.name} has ports {ports}, not {ota.ports}")
    instances = instance_lines(body)
    for instance, cell in ota.instances.items():
        line = instances.get(instance.upper())
        if line is None:
            raise NetlistError(f"the netlist of {ota.name} has no instance {instance}")
        expected = [*cell.ports, cell.name]
        if line.split()[1:] != expected:
            raise NetlistError(f"{instance} reads {' '.join(line.split()[1:])}, not {' '.join(expected)}")
    if extra := sorted(set(instances) - {instance.upper() for instance in ota.instances}):
        raise NetlistError(f"the netlist of {ota.name} has instances that the design does not: {extra}")
    for cell in ota.cells:
        check_cell(text, cell)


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
    return sorted((XSCHEM / "benches").glob("*.sch"))


def fresh(folder):
    """An empty folder beside the given one, on the same file system, for netlists that are not checked yet."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{folder.name}.new-", dir=folder.parent))


def install(staged, folder):
    """Move the netlists and logs of a fresh folder into the given one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(Path(staged).iterdir()):
        if path.is_file() and not path.name.startswith("."):
            path.replace(folder / path.name)


def netlist_cells(folder, schematics, ota):
    """Netlist ota_mirrors, ota_core and ota into one folder and check each against its sizes."""
    written = []
    for cell in [*ota.cells, ota]:
        path = xschem(Path(schematics) / f"{cell.name}.sch", folder, f"{cell.name}.spice")
        if cell is ota:
            check_ota(path.read_text(), ota)
        else:
            check_cell(path.read_text(), cell)
        written.append(path.name)
    return written


def write_cells(folder=CELLS, schematics=XSCHEM, mirrors_path=design.MIRRORS, core_path=design.CORE):
    """Netlist ota_mirrors, ota_core and ota from the schematics in one folder, check each against its sizes, and return the paths.

    The netlists are written into a fresh folder and moved into place only once all three pass, so
    a failed run leaves the last good netlists as they were.
    """
    ota = design.load_ota(mirrors_path, core_path)
    tools()
    staged = fresh(folder)
    try:
        names = netlist_cells(staged, schematics, ota)
        install(staged, folder)
    finally:
        shutil.rmtree(staged, ignore_errors=True)
    return [Path(folder) / name for name in names]


def main(argv):
    parser = argparse.ArgumentParser(prog="trisub netlist", description="netlist the schematics and benches with xschem into build/")
    parser.parse_args(argv)
    ota = design.load_ota()
    tools()
    if not benches():
        raise NetlistError(f"{XSCHEM / 'benches'} holds no bench schematic")

    # Netlist and check everything before any netlist in build/ is replaced
    cells, decks = fresh(CELLS), fresh(BENCHES)
    try:
        written = [CELLS / name for name in netlist_cells(cells, XSCHEM, ota)]
        for bench in benches():
            path = xschem(bench, decks, f"{bench.stem}.spice")
            check_bench(path.read_text())
            written.append(BENCHES / path.name)
        install(cells, CELLS)
        install(decks, BENCHES)
    finally:
        shutil.rmtree(cells, ignore_errors=True)
        shutil.rmtree(decks, ignore_errors=True)
    for path in written:
        progress(f"wrote {design.relative(path)}")
    return 0
