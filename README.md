# Trisub

Trisub sizes, draws and signs off a sub-threshold two-stage OTA on SKY130 at 1.2 V: a complementary folded-cascode first stage, a class-AB quasi-floating-gate output stage, MCPZC compensation and a mirror network fed by a 50 nA reference. The Python package `trisub` writes the schematics and layouts, runs the benches in ngspice and checks the layout, and the sign-off command `signoff` judges the result on the extracted netlist at the 15 corners of the specification.

The mirror network `ota_mirrors` is drawn, laid out and signed off in DRC, LVS and extraction. The core `ota_core` and the top level `ota` are sized by `trisub size` and drawn as schematics, and have no layout yet. Everything that is not built or not met yet is listed in `signoff/pending`.

## Quick start

Build the default design from source and run the whole sign-off:

    make signoff

Run the tests:

    make test

Each command creates the virtual environment `.venv` on first use and installs the package with its test tools. `make test` prints each test's name and progress lines as the test runs.

`make test` builds the gm/ID tables in `build/tables` first when they are missing or older than the table code. The build runs one ngspice process for each of the seven corners, and by default as many at once as there are cores. To limit it, set `JOBS`:

    make test JOBS=2

`JOBS` is passed to `trisub tables --jobs` and `trisub size --jobs`, and the tests see it as `TRISUB_JOBS`, which the table build and the sizer's corner runs read when they are given no count of their own. An interrupted or failed table build leaves the tables in `build/tables` as they were.

These times were measured once each on an 8-core machine that other jobs were sharing:

| Run | Cores | Time |
|---|---|---|
| `trisub tables --jobs 8 --out DIR` | 8 | 32 s |
| `taskset -c 0,1 trisub tables --jobs 2 --out DIR` | 2 | 115 s |
| `taskset -c 0,1 make test JOBS=2`, with a table build | 2 | 4 min 9 s, of which the tables took 119 s |

The earlier record in `doc/tables_benchmark.txt`, written by `trisub tables --benchmark`, gives 48.3 s with 8 workers and 146.3 s with 2.

Sign-off prints a verdict on its last line. Only a last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is the verdict to expect today, because the layouts of the core and the top level and most of their benches are not built yet.

## The trisub command

The package installs the command `trisub`, which takes one subcommand:

| Subcommand | Result |
|---|---|
| `trisub size` | sizes the core and the mirror network from the targets in `design/ota.toml`, the gm/ID tables and the operating point at every corner, then rewrites the sizes, schematics and symbols, the mirror bench's four range lines and the sizing report `doc/sizing.rst` |
| `trisub schematic` | writes the schematics of `ota_mirrors`, `ota_core` and `ota` and the symbols of `ota_core` and `ota` into `xschem/` from the sizes in `design/ota_mirrors.toml` and `design/ota_core.toml` |
| `trisub netlist` | netlists the cells and benches with xschem into `build/netlist/` and `build/benches/` |
| `trisub layout` | writes the Magic script of `ota_mirrors` and runs Magic to make its GDS |
| `trisub check-layout` | checks the common-centroid rows and the dummies in the GDS |
| `trisub sweep` | runs the DC sweep of the mirror network at tt for the design note (`--write` rewrites its record) |
| `trisub bench NAME` | runs the bench deck `build/benches/NAME.spice` outside sign-off at one corner of the specification (`--corner`, `--netlist`) |
| `trisub tables` | builds the gm/ID tables of the three devices at every corner into `build/tables` |
| `trisub compensation` | compares the compensation equations with the thesis's worked example (`--example FILE`), or the small-signal prediction with ngspice at a design point (`--check FILE`). `--out FILE` writes the record to a file |

`trisub size` reads the gm/ID tables, so build them first with `trisub tables` (`make size` does this for you). The sizer rewrites committed files. Commit them together after every sizing run, because CI runs the sizer again and fails when its output differs from them.

DRC is a sign-off check, and `trisub layout` does not run it. While you design, run it on its own:

    signoff run signoff/ota.toml --only drc

## Outputs

| Output | File |
|---|---|
| sizes of `ota_mirrors` and `ota_core`, from `trisub size` | `design/ota_mirrors.toml`, `design/ota_core.toml` |
| schematics of `ota_mirrors`, `ota_core` and `ota` | `xschem/ota_mirrors.sch`, `xschem/ota_core.sch`, `xschem/ota.sch` |
| symbols of `ota_core` and `ota` (the symbol of `ota_mirrors` is committed as it stands and not rewritten) | `xschem/ota_core.sym`, `xschem/ota.sym` |
| sizing report | `doc/sizing.rst` |
| schematic netlists of the three cells | `build/netlist/ota_mirrors.spice`, `build/netlist/ota_core.spice`, `build/netlist/ota.spice` |
| bench decks | `build/benches/NAME.spice` |
| GDS of `ota_mirrors` | `build/layout/ota_mirrors.gds` |
| extracted netlist, from `signoff extract signoff/ota.toml ota_mirrors` | `build/extracted/ota_mirrors.spice` |
| extracted netlist that a sign-off run simulates | `build/signoff/ota/netlists/ota_mirrors.spice` |
| sign-off report (verdict, figures, checks and their items) | `build/signoff/ota/report.json` |
| gm/ID tables | `build/tables/` |

Generated files go to `build/`. The sizes, schematics and symbols that `trisub size` writes are committed, as are the records in `doc/` that a tool writes, such as the sizing report and the sweep record of `trisub sweep --write`.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 | the `trisub` package (numpy, matplotlib and the PyPI `klayout` module are installed into `.venv`) |
| ngspice 45 | DC sweeps, benches and the AC check of the small-signal model |
| xschem | schematics, symbols and netlists in batch mode |
| Magic | layout from the generated Tcl script, GDS output |
| KLayout (Python module) | the project's own layout check |
| signoff | the sign-off: DRC, LVS, extraction, benches at 15 corners, the lock |
| SKY130 PDK | models and rules, found through `PDK_ROOT` (sky130A) |
| GNU make | the build |
| GNU patch | the deliberate test bugs that the tests apply to copies of the code |

xschem writes no netlist until the folder `$HOME/.xschem` exists, so `trisub netlist` creates it. Every ngspice run of the project uses its own folder, one thread and a `.spiceinit` with `set ngbehavior=hsa`, as sign-off does.

## Make targets

| Target | Result |
|---|---|
| `size` | the gm/ID tables, then `trisub size`, which rewrites the sizes, schematics, symbols and `doc/sizing.rst` |
| `schematic` | rewrites the schematics of the three cells and the symbols of `ota_core` and `ota` from the sizes |
| `netlist` | xschem netlists of the cells and benches in `build/netlist/` and `build/benches/` |
| `layout` | the Magic script and GDS of `ota_mirrors` in `build/layout/` |
| `check-layout` | the common-centroid and dummy check on the GDS |
| `tables` | the gm/ID tables in `build/tables/` |
| `sweep` | the DC sweep of the mirror network at tt for the design note |
| `signoff` | netlists, layout and layout check, then `signoff run signoff/ota.toml` |
| `test` | netlists, layout and gm/ID tables, then the pytest suite |

## Documents

| Document | Contents |
|---|---|
| `doc/mirrors.rst` | design note of the mirror network: current plan, hand calculation, sizes, compliance ranges and sweep results |
| `doc/tables.rst` | the gm/ID tables: what they hold, how to build them and look a value up, accuracy and benchmark |
| `doc/core.rst` | design note of the core and the sizer: the rules, the results against the plan's stand-in, the top cascode's headroom, the hand-over and the tail fault |
| `doc/sizing.rst` | the sizing report that `trisub size` writes: targets, passes, device sizes, compensation, prediction and operating point at every corner, and the misses |
| `doc/equations.rst` | the compensation equations, the thesis's worked example beside them, and the small-signal prediction against ngspice |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `signoff/pending` | every row, cell, bench and fault of the specification that is not built or not met yet |
