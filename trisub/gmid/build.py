"""gm/ID table build"""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy

from trisub import cli, spice
from trisub.design import ROOT
from trisub.gmid import grid, raw
from trisub.gmid.grid import TABLES, TableError

SLICE = ROOT / "tests" / "cases" / "tables"

# Vector names in the raw file: @m.x<device code>_<w>_<l>_<vsb>.<model>[<quantity>]
VECTOR = re.compile(r"^(?:[iv]\()?@m\.x([a-z])_(\d+)_(\d+)_(\d+)\.msky130_fd_pr__(\w+)\[(\w+)\]\)?$")
CODES = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p", "nfet_03v3_nvt": "v"}
PRINTING = threading.Lock()


def progress(text):
    """One progress line; the corners' threads take turns so that lines do not interleave."""
    with PRINTING:
        cli.progress(text, "tables")


@dataclasses.dataclass(frozen=True)
class Sweep:
    """The V_GS and V_DS sweeps; each pair of them is one nested DC analysis of the same process."""
    vgs: tuple = grid.VGS_SWEEPS
    vds: tuple = grid.VDS_SWEEPS

    def pairs(self):
        return [(number, gate, drain) for number, (gate, drain) in enumerate((gate, drain) for drain in self.vds for gate in self.vgs)]

    @property
    def points(self):
        return sum(len(grid.steps(*gate)) for gate in self.vgs) * sum(len(grid.steps(*drain)) for drain in self.vds)


FULL = Sweep()

# The committed slice: one device, one corner, two lengths, a coarse grid
SLICE_DEVICE = grid.Device("nfet_01v8_lvt", "nmos", (1,), (1, 8), (0.0, 0.3))
SLICE_SWEEP = Sweep(vgs=((0.0, 0.8, 0.02), (0.9, 1.2, 0.1)), vds=((0.02, 0.2, 0.06), (0.3, 1.2, 0.3)))


def instance(name, device, width, length, drain, gate, bulk):
    """One finger in the form the schematic writes: W = unit, nf = 1, and the kit symbol's junction areas."""
    return (f"x{name} {drain} {gate} 0 {bulk} {device.subcircuit} L={length:g} W={width:g} nf=1 "
            f"ad={0.29 * width:.6g} as={0.29 * width:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
            f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0 mult=1 m=1")


def names(device):
    """(instance name, w index, l index, vsb index) of every finger of a device."""
    code = CODES[device.name]
    return [(f"{code}_{w}_{l}_{b}", w, l, b)
            for w in range(len(device.widths)) for l in range(len(device.lengths)) for b in range(len(device.vsb))]


def deck(corner, devices, sweep=FULL):
    """One ngspice deck holding every finger of every device, swept in nested DC analyses."""
    models = spice.pdk_root() / spice.MODELS
    lines = [f"* gm/ID tables at {corner.name}", f".lib {models} {corner.process}", f".temp {corner.temp:g}",
             f"vgs g 0 {sweep.vgs[0][0]:g}", f"vds d 0 {sweep.vds[0][0]:g}"]

    # Give each bulk voltage its own node
    bulks = sorted({value for device in devices if device.kind == "nmos" for value in device.vsb})
    bulk_node = {value: f"bulk{index}" for index, value in enumerate(bulks)}
    lines += [f"vbulk{index} bulk{index} 0 {-value:g}" for index, value in enumerate(bulks)]
    saves = ["v(g)", "v(d)"]
    for device in devices:
        code = CODES[device.name]

        # Shift the gate by the device's offset, and mirror gate and drain for the PMOS
        gate, drain = "g", "d"
        if device.gate_offset:
            gate = f"gate_{code}"
            lines.append(f"vgate_{code} {gate} g {device.gate_offset:g}")
        if device.kind == "pmos":
            lines += [f"egate_{code} mirror_gate_{code} 0 {gate} 0 -1", f"edrain_{code} mirror_drain_{code} 0 d 0 -1"]
            gate, drain = f"mirror_gate_{code}", f"mirror_drain_{code}"
        for name, w, l, b in names(device):
            bulk = "0" if device.kind == "pmos" else bulk_node[device.vsb[b]]
            lines.append(instance(name, device, device.widths[w], device.lengths[l], drain, gate, bulk))
            saves += [f"@m.x{name}.m{device.subcircuit}[{quantity}]" for quantity in grid.QUANTITIES]

    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 40]) for start in range(0, len(saves), 40)]
    for number, gate, drain in sweep.pairs():
        lines += ["dc vgs {:g} {:g} {:g} vds {:g} {:g} {:g}".format(*gate, *drain), f"write sweep{number}.raw"]
    lines += ["rusage space", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def merge(parts, along, label):
    """Join (axis, values) pieces along one axis of the values in rising order, whatever order they come in."""
    parts = sorted(parts, key=lambda part: part[0][0])
    axis = numpy.concatenate([part[0] for part in parts])
    if numpy.any(numpy.diff(axis) <= 0):
        raise TableError(f"the {label} sweeps overlap: {', '.join(f'{part[0][0]:g} V to {part[0][-1]:g} V' for part in parts)}")
    return axis, numpy.concatenate([part[1] for part in parts], axis=along)


def arrays(vectors, device, vgs, vds, path):
    """The quantities of one device from one raw file, shaped (w, l, vsb, vds, vgs)."""
    shape = (len(device.widths), len(device.lengths), len(device.vsb), len(vds), len(vgs))
    data = numpy.full((len(grid.QUANTITIES),) + shape, numpy.nan)
    found = 0
    for key, values in vectors.items():
        match = VECTOR.match(key)
        if not match or match.group(5) != device.name:
            continue
        w, l, b = (int(match.group(index)) for index in (2, 3, 4))
        if match.group(6) not in grid.QUANTITIES or w >= shape[0] or l >= shape[1] or b >= shape[2]:
            raise TableError(f"{path}: unexpected vector {key}")
        data[grid.QUANTITIES.index(match.group(6)), w, l, b] = values.reshape(len(vds), len(vgs))
        found += 1
    expected = len(grid.QUANTITIES) * shape[0] * shape[1] * shape[2]
    if found != expected:
        raise TableError(f"{path}: {found} vectors of {device.name} where its fingers need {expected}")
    if not numpy.isfinite(data).all():
        raise TableError(f"{path}: {device.name} has values that are not finite")
    return data


def read_sweep(path, vgs, vds, devices):
    """Each device's data from one nested sweep, after checking the swept voltages against the axes."""
    vectors, _ = raw.read(path)
    points = len(vgs) * len(vds)
    for node, axis, repeat in (("v(g)", vgs, len(vds)), ("v(d)", vds, len(vgs))):
        if node not in vectors:
            raise TableError(f"{path} holds no {node}")
        swept = vectors[node]
        if len(swept) != points:
            raise TableError(f"{path} has {len(swept)} points where the sweep has {points}")
        expected = numpy.tile(axis, repeat) if node == "v(g)" else numpy.repeat(axis, repeat)
        if numpy.abs(swept - expected).max() > 1e-6:
            raise TableError(f"{path}: {node} does not follow the table's axis")
    return {device.name: arrays(vectors, device, vgs, vds, path) for device in devices}


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH, so the tables cannot be built") from None
    except OSError as error:
        raise TableError(f"cannot run ngspice: {error}") from None
    match = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if done.returncode != 0 or not match:
        raise TableError("cannot read ngspice's version")
    return match.group(0)


def peak_memory(text, folder):
    """ngspice's own peak program size in MB, from its rusage.

    The resident peak that wait4 reports for a child holds the parent's pages from before the exec,
    so the figure is taken from ngspice instead.
    """
    size = re.search(r"Maximum ngspice program size =\s*([\d.]+) MB", text)
    if not size:
        raise TableError(f"ngspice printed no program size in {spice.log(folder, 'tables')}")
    return float(size.group(1))


def build_corner(corner, devices, out, staging, sweep, version):
    """Run one corner's deck in out/runs and write one table file for each device into staging; return the corner's figures."""
    folder = spice.prepare(out / "runs" / corner.name)
    for old in folder.glob("*.raw"):
        old.unlink()
    count = sum(len(names(device)) for device in devices)
    points = sweep.points
    progress(f"{corner.name} started: {count} instances, {points} points each")
    started = time.monotonic()
    try:
        peak = peak_memory(spice.run(deck(corner, devices, sweep), folder, "tables"), folder)
        spent = time.monotonic() - started

        # Read the sweeps, join them along V_GS, then along V_DS
        pieces = {}
        for number, gate, drain in sweep.pairs():
            vgs, vds = grid.steps(*gate), grid.steps(*drain)
            found = read_sweep(folder / f"sweep{number}.raw", vgs, vds, devices)
            for name, data in found.items():
                pieces.setdefault(name, {}).setdefault(drain, []).append((vgs, data))
        for device in devices:
            columns = [(grid.steps(*drain), merge(parts, -1, "V_GS")) for drain, parts in pieces[device.name].items()]
            vgs = columns[0][1][0]
            vds, data = merge([(axis, values) for axis, (_, values) in columns], -2, "V_DS")
            write_table(staging / f"{device.name}_{corner.name}.npz", device, corner, numpy.round(vgs + device.gate_offset, 9),
                        vds, data, version)
    finally:
        # Remove the raw files even after a failed run, because they take tens of MB a corner
        for old in folder.glob("*.raw"):
            old.unlink()
    progress(f"{corner.name} ended: {count} instances, {points} points each, {spent:.1f} s, peak memory {peak:.0f} MB")
    return {"corner": corner.name, "instances": count, "points": points, "seconds": spent, "peak_mb": peak}


def write_table(path, device, corner, vgs, vds, data, version):
    """One table file, written under another name first so that a failed write leaves no table."""
    temporary = path.with_suffix(".partial.npz")
    numpy.savez_compressed(temporary, device=device.name, kind=device.kind, process=corner.process, temp=float(corner.temp),
                           model_file=spice.MODELS, section=corner.process, ngspice=version, spiceinit=spice.SPICEINIT,
                           form="W = unit, nf = 1, single finger", quantities=numpy.array(grid.QUANTITIES),
                           w=numpy.array(device.widths, float), l=numpy.array(device.lengths, float),
                           vsb=numpy.array(device.vsb, float), vds=vds, vgs=vgs, data=data.astype(numpy.float32))
    temporary.replace(path)


def children(parent, name="ngspice"):
    """Process ids of the running programs of this name whose parent is the given process."""
    found = []
    for path in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = path.read_text()
        except OSError:
            continue
        program, fields = text[text.find("(") + 1:text.rfind(")")], text[text.rfind(")") + 2:].split()
        if program == name and fields[0] != "Z" and int(fields[1]) == parent:
            found.append(int(path.parent.name))
    return found


def stop(futures):
    """Cancel the corners still queued, end the ngspice runs of the others and wait for their threads."""
    cancelled = sum(future.cancel() for future in futures)
    running = sum(not future.done() for future in futures)
    if running or cancelled:
        progress(f"stopping {running} running corners and cancelling {cancelled} queued ones")

    # Look for the runs again on every pass, because a thread may start its ngspice after the first look
    while not all(future.done() for future in futures):
        for pid in children(os.getpid()):
            try:
                os.kill(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        concurrent.futures.wait(futures, timeout=0.5)


def install(staging, out):
    """Move the staged tables into out."""
    # Hold off SIGINT while the files move, because an interrupt halfway would leave a mixed set
    held = threading.current_thread() is threading.main_thread()
    if held:
        previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        for path in sorted(staging.glob("*.npz")):
            path.replace(out / path.name)
    finally:
        if held:
            signal.signal(signal.SIGINT, previous if previous is not None else signal.default_int_handler)


def build(corners=grid.CORNERS, devices=None, out=TABLES, jobs=None, sweep=FULL):
    """Every corner's tables, one ngspice process a corner, jobs of them at once.

    The tables are written into a staging folder inside out and moved into place only after every corner
    has succeeded, so a failed or interrupted build leaves the tables in out as they were.
    """
    devices = devices or list(grid.DEVICES.values())
    jobs = spice.jobs(jobs)
    out = Path(out)
    version = ngspice_version()
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))
    progress(f"building {len(corners)} corners of {', '.join(device.name for device in devices)} with {jobs} workers into {out}")
    started = time.monotonic()
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(build_corner, corner, devices, out, staging, sweep, version) for corner in corners]
            # Wait with a time-out, so that the main thread takes a SIGINT within a second whichever thread received it
            try:
                waiting = set(futures)
                while waiting:
                    done, waiting = concurrent.futures.wait(waiting, timeout=1, return_when=concurrent.futures.FIRST_EXCEPTION)
                    for future in done:
                        future.result()
            except BaseException:
                stop(futures)
                raise
        results = [future.result() for future in futures]
        install(staging, out)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    spent = time.monotonic() - started
    progress(f"built {len(corners) * len(devices)} tables in {spent:.1f} s")
    return results, spent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trisub tables", description="Build the gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt "
                                     "and nfet_03v3_nvt at every corner into build/tables, one ngspice process a corner")
    parser.add_argument("--jobs", type=int, help="corners run at once (default: TRISUB_JOBS if it is set, else one a core)")
    parser.add_argument("--corner", action="append", metavar="NAME", help="build only this corner (tt27, ss85, ffm40, sf27, fs27, ssm40, ff85); repeatable")
    parser.add_argument("--out", type=Path, default=TABLES, help="folder for the tables (default build/tables)")
    parser.add_argument("--slice", action="store_true", help=f"write the small test slice into {SLICE.relative_to(ROOT)}")
    parser.add_argument("--plot", action="store_true", help="draw the PNGs of doc/ from the built tables")
    parser.add_argument("--summary", action="store_true", help="write doc/tables_summary.txt from the built tables and fresh operating points")
    parser.add_argument("--benchmark", action="store_true", help="time the whole set with one worker a core and with two, and write doc/tables_benchmark.txt")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    from trisub.gmid import report
    if args.slice:
        SLICE.mkdir(parents=True, exist_ok=True)
        build([grid.corner("tt", 27)], [SLICE_DEVICE], SLICE / "work", 1, SLICE_SWEEP)
        (SLICE / "work" / f"{SLICE_DEVICE.name}_tt27.npz").replace(SLICE / f"{SLICE_DEVICE.name}_tt27.npz")
        shutil.rmtree(SLICE / "work")
        progress(f"wrote {SLICE / f'{SLICE_DEVICE.name}_tt27.npz'}")
    elif args.plot:
        report.plot(args.out)
    elif args.summary:
        report.SUMMARY.write_text(report.summary(args.out))
        progress(f"wrote {report.SUMMARY}")
    elif args.benchmark:
        report.BENCHMARK.write_text(report.benchmark())
        progress(f"wrote {report.BENCHMARK}")
    else:
        names = args.corner or [corner.name for corner in grid.CORNERS]
        known = {corner.name: corner for corner in grid.CORNERS}
        if unknown := [name for name in names if name not in known]:
            raise TableError(f"no corner {', '.join(unknown)} (corners: {', '.join(known)})")
        try:
            build([known[name] for name in names], out=args.out, jobs=args.jobs)
        except KeyboardInterrupt:
            print(f"error: interrupted, so no table in {args.out} was replaced", file=sys.stderr, flush=True)
            return 130
    return 0
