"""Command line"""

import argparse
import importlib
import sys
import time

COMMANDS = {
    "schematic": ("trisub.schematic", "write the xschem schematic of ota_mirrors from its sizes"),
    "netlist": ("trisub.netlist", "netlist the schematics and benches with xschem into build/"),
    "layout": ("trisub.layout", "write the Magic script of ota_mirrors and run Magic to make its GDS"),
    "check-layout": ("trisub.checklayout", "check the common-centroid arrays and dummies in the GDS"),
    "sweep": ("trisub.sweep", "DC sweep of the mirror network at tt, for the design note"),
    "bench": ("trisub.bench", "run a bench deck outside sign-off at one corner"),
}


def progress(text, source="trisub"):
    """Print one progress line with the time of day."""
    print(f"[{source} {time.strftime('%H:%M:%S')}] {text}", flush=True)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="trisub", description="Sub-threshold OTA sizing, layout and characterisation")
    parser.add_argument("command", choices=sorted(COMMANDS), help="; ".join(f"{name}: {text}" for name, (_, text) in COMMANDS.items()))
    parser.add_argument("arguments", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv[:1])
    module = importlib.import_module(COMMANDS[args.command][0])
    started = time.monotonic()
    progress(f"{args.command} started")
    status = module.main(argv[1:])
    progress(f"{args.command} ended with status {status or 0} after {time.monotonic() - started:.1f} s")
    return status or 0


if __name__ == "__main__":
    raise SystemExit(main())
