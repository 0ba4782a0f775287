# Trisub

Trisub sizes, draws and signs off a sub-threshold two-stage OTA on SKY130 at 1.2 V: a complementary folded-cascode first stage, a class-AB quasi-floating-gate output stage, MCPZC compensation and a mirror network fed by a 50 nA reference. The Python package `trisub` writes the schematics and layouts, runs the benches in ngspice and checks the layout, and the sign-off command `signoff` judges the result on the extracted netlist at the 15 corners of the specification.

The first cell, the mirror network `ota_mirrors`, is drawn, laid out and signed off in DRC, LVS and extraction. The core, the top level and the sizer follow. Everything that is not built or not met yet is listed in `signoff/pending`.

## Quick start

Build the default design from source and run the whole sign-off:

    make signoff

Run the tests:

    make test

Each command creates the virtual environment `.venv` on first use and installs the package with its test tools. Sign-off prints a verdict on its last line. Only a last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 | the `trisub` package (numpy and the PyPI `klayout` module are installed into `.venv`) |
| ngspice 45 | DC sweeps and benches |
| xschem | schematics, symbols and netlists in batch mode |
| Magic | layout from the generated Tcl script, GDS output |
| KLayout (Python module) | the project's own layout check |
| signoff | the sign-off: DRC, LVS, extraction, benches at 15 corners, the lock |
| SKY130 PDK | models and rules, found through `PDK_ROOT` (sky130A) |
| GNU make | the build |

xschem writes no netlist unless `$HOME/.xschem` exists, so create that folder on a new machine.

## Make targets

| Target | Result |
|---|---|
| `schematic` | rewrites `xschem/ota_mirrors.sch` from `design/ota_mirrors.toml` |
| `netlist` | xschem netlists of the cells and benches in `build/netlist/` and `build/benches/` |
| `layout` | the Magic script and GDS of `ota_mirrors` in `build/layout/` |
| `check-layout` | the common-centroid and dummy check on the GDS |
| `sweep` | the DC sweep of the mirror network at tt for the design note |
| `signoff` | all of the above, then `signoff run signoff/ota.toml` |
| `test` | netlists and layout, then the pytest suite |

Every ngspice run of the project uses its own folder, one thread and a `.spiceinit` with `set ngbehavior=hsa`, as sign-off does. All generated files go to `build/`.

## Documents

| Document | Contents |
|---|---|
| `doc/mirrors.rst` | design note of the mirror network: current plan, hand calculation, sizes, compliance ranges and sweep results |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `signoff/pending` | every row, cell, bench and fault of the specification that is not built or not met yet |
