# Trisub

Trisub sizes, draws and signs off a sub-threshold two-stage OTA on SKY130 at 1.2 V: a complementary folded-cascode first stage, a class-AB quasi-floating-gate output stage, MCPZC compensation and a mirror network fed by a 50 nA reference. The OTA is compensated for a 10 pF load, and a lighter load lowers its phase margin and can make the follower oscillate, while a heavier one lowers it too. The Python package `trisub` writes the schematics and layouts, runs the benches in ngspice and checks the layout, and the sign-off command `signoff` judges the result on the extracted netlist at the 15 corners of the specification.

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
| the `tables` and `test` stages of `.ci/run` at a03e511, on a clean clone | 8 | 40 s and 160 s |
| the `tables`, `size` and `test` stages of `.ci/run` at f988d88, on a clean clone | 8 | 32 s, 135 s and 232 s |
| the `tables`, `size`, `test` and `signoff` stages of `.ci/run` at ee02eaf, on a clean clone, with the sizer's loop-deck search and the n fault's two sizer runs | 8 | 28 s, 165 s, 215 s and 280 s |

The earlier record in `doc/tables_benchmark.txt`, written by `trisub tables --benchmark`, gives 48.3 s with 8 workers and 146.3 s with 2.

Sign-off prints a verdict on its last line. Only a last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is the verdict to expect today, because the layouts of the core and the top level and most of their benches are not built yet.

## Working on the design

A clean clone has nothing in `build/`. Set `PDK_ROOT` to the folder that holds `sky130A` before you start, because the netlister, the layout and every simulation find the kit through it. The make targets call `.venv/bin/trisub`. To run `trisub` yourself, call it by that path or activate the environment with `. .venv/bin/activate`.

Take the first steps in this order, because each one reads what the one before it wrote:

1. Run `make tables` to build the gm/ID tables into `build/tables/`. They are built again only when the table code or the virtual environment changes.
2. Change the targets in `design/ota.toml` if you need to, and run `make size`. The sizer rewrites committed files (see Outputs). Commit them together after every sizing run, because CI runs the sizer again and fails when its output differs from them.
3. Run `make netlist` to netlist the cells and benches. `trisub bench` and `trisub sweep` read these netlists, so run it again after every change to a schematic.
4. Run `make layout` and `make check-layout` for the GDS of `ota_mirrors` and its common-centroid check. DRC is a sign-off check, and `trisub layout` does not run it. While you design, run it on its own:

       signoff run signoff/ota.toml --only drc

5. Run `make signoff` for the whole sign-off, and read its verdict as described below.

To look at one bench at one corner without sign-off, run for example `trisub bench op --corner ss85_1v08` after `make netlist`. Besides the corners of the specification, `--corner` takes the sizer's four crossings (ssm40_1v08, ff85_1v08, ss85_1v08_lowrc and ffm40_1v32_highrc), which sign-off does not run. `make crossings` runs the ac, loop and predict benches at all four, and `trisub predict --corner CORNER` runs the predict bench alone outside sign-off. A bench runs on the schematic netlist unless you give `--netlist`. To run the mirror bench on the extracted layout, run `signoff extract signoff/ota.toml ota_mirrors` and then `trisub bench mirror --netlist build/extracted/ota_mirrors.spice`.

Every bad input to a `trisub` command ends the command with one line that begins with `error:` and exit status 1.

## Sign-off verdicts

Besides `SIGNOFF PASS` and `SIGNOFF OPEN` (Quick start), a run can end with one of these verdicts:

| Last line | Exit status | Meaning |
|---|---|---|
| `SIGNOFF FAIL` | 1 | At least one check failed that is not on the pending list `signoff/pending`. A check that cannot run (a missing file, a crash, a time-out, a report that cannot be read) fails too. |
| `SIGNOFF ERROR` | 2 | The configuration `signoff/ota.toml`, or a file that it includes, cannot be read, so nothing was judged. The reason follows the verdict on the same line. |
| `SIGNOFF PARTIAL` | 0 | `--only` left checks out, as in the DRC run above, so the design is not signed off. |

The run prints one line for each check (`PASS`, `FAIL`, `OPEN` or `N/A`), and under it a `fail` line for each failing item with its reason, followed by `[open: ...]` with the reason from `signoff/pending` when the item is listed there. `note:` lines say what a check left out or estimated. Add `-v` to print the items that passed too. The same reasons are kept in `build/signoff/ota/`, which every run empties first:

| File | Contents |
|---|---|
| `build/signoff/ota/report.json` | the verdict, the main figures, and for each check its status, time, notes and items, each item with its status, its text and, where it is listed, its pending reason |
| `build/signoff/ota/spec/table.md` | the specification table: each row with its limit, worst value, unit, the corner of the worst value, least and greatest value and status (such as met on the schematic, not measured, or missed for a stretch row) |
| `build/signoff/ota/spec/values.csv` | every value of every row at every corner, with the netlist it came from (schematic or layout) |
| `build/signoff/ota/spec/BENCH/CORNER/` | the deck, cell netlist and ngspice log of each bench run |
| `build/signoff/ota/faults/NAME/` | the patch, build and run logs of each planted fault, and the faulted run's own report |

## The trisub command

The package installs the command `trisub`, which takes one subcommand:

| Subcommand | Result |
|---|---|
| `trisub size` | sizes the core and the mirror network from the targets in `design/ota.toml` (each group's inversion level, with n from the gm/ID tables), the tables and the operating point at every corner, lowers the top mirror's level for its cascodes, moves C_c and R_c on the loop and ac decks at the 15 corners and four crossings, then rewrites the sizes, schematics and symbols, the mirror bench's four range lines and the sizing report `doc/sizing.rst` |
| `trisub schematic` | writes the schematics of `ota_mirrors`, `ota_core` and `ota` and the symbols of `ota_core` and `ota` into `xschem/` from the sizes in `design/ota_mirrors.toml` and `design/ota_core.toml` |
| `trisub netlist` | netlists the cells and benches with xschem into `build/netlist/` and `build/benches/` |
| `trisub layout` | writes the Magic script of `ota_mirrors` and runs Magic to make its GDS |
| `trisub check-layout` | checks the common-centroid rows and the dummies in the GDS |
| `trisub sweep` | runs the DC sweep of the mirror network at tt for the design note (`--write` rewrites its record) |
| `trisub bench NAME` | runs the bench deck `build/benches/NAME.spice` outside sign-off at one corner of the specification or one crossing (`--corner`, `--netlist`) |
| `trisub predict` | sign-off's predict bench, run by `signoff sim signoff/ota.toml predict --corner CORNER`: the sizer's gm1, gm2, GBW and phase margin at the corner that the SIGNOFF_ variables give, against the operating point and the ac and loop benches on the same netlist. `--corner` runs it outside sign-off on the schematic netlists |
| `trisub tables` | builds the gm/ID tables of the three devices at every corner into `build/tables` |
| `trisub compensation` | compares the compensation equations with the thesis's worked example (`--example FILE`), or the small-signal prediction with ngspice at a design point (`--check FILE`). `--out FILE` writes the record to a file |

## Outputs

Generated files go to `build/` and are never committed. Every command writes its own part:

| Output | File |
|---|---|
| schematic netlists of the three cells, from `trisub netlist` | `build/netlist/ota_mirrors.spice`, `build/netlist/ota_core.spice`, `build/netlist/ota.spice` |
| bench decks, from `trisub netlist` | `build/benches/NAME.spice` |
| run folders of `trisub bench` (deck, cell netlist, ngspice log) | `build/bench/NAME/CORNER/` |
| working files of `trisub size`: the design tables, schematics and netlists of the current pass, the operating-point run of each corner, the loop and ac decks of each point of the compensation search (`decks/`), the characterisation of the MIM capacitor and the poly resistor, a record of each pass (`pass_N.toml`), and the outputs of the converged run before they are moved into place (`final/`) | `build/sizing/` |
| AC decks of `trisub compensation --check` | `build/sizing/linear/NAME/` |
| run folders of `trisub sweep` | `build/sweep/` |
| run folders of the predict bench (operating point, R_c read-back, ac and loop runs) | `operating/`, `resistor/`, `ac/` and `loop/` in sign-off's run folder of the corner |
| Magic script, cells and GDS of `ota_mirrors`, from `trisub layout` | `build/layout/` (`ota_mirrors.tcl`, the `.mag` cells, `ota_mirrors.gds`) |
| extracted netlist, from `signoff extract signoff/ota.toml ota_mirrors` | `build/extracted/ota_mirrors.spice` |
| extracted netlist that a sign-off run simulates | `build/signoff/ota/netlists/ota_mirrors.spice` |
| sign-off report, specification table and logs | `build/signoff/ota/` (see Sign-off verdicts) |
| gm/ID tables, and the decks and logs that built them | `build/tables/`, `build/tables/runs/CORNER/` |
| timing runs of `trisub tables --benchmark` | `build/benchmark/` |

These committed files are rewritten by a command. Run the command again after a change that moves them, and commit its output with the change:

| Committed file | Rewritten by |
|---|---|
| `design/ota_mirrors.toml`, `design/ota_core.toml` (sizes) | `trisub size` |
| `xschem/ota_mirrors.sch`, `xschem/ota_core.sch`, `xschem/ota.sch` (schematics) | `trisub size`, `trisub schematic` |
| `xschem/ota_core.sym`, `xschem/ota.sym` (the symbol of `ota_mirrors` is committed as it stands and not rewritten) | `trisub size`, `trisub schematic` |
| `xschem/benches/mirror.sch` (its four range lines) | `trisub size` |
| `doc/sizing.rst` (sizing report) | `trisub size` |
| `doc/mirrors_sweep.txt` | `trisub sweep --write` |
| `doc/tables_nfet_01v8_lvt.png`, `doc/tables_pfet_01v8_lvt.png`, `doc/tables_nfet_03v3_nvt.png` | `trisub tables --plot` |
| `doc/tables_summary.txt` | `trisub tables --summary` |
| `doc/tables_benchmark.txt` | `trisub tables --benchmark` |
| `tests/cases/tables/` (test slice of the gm/ID tables) | `trisub tables --slice` |
| `doc/equations_example.txt` | `trisub compensation --example tests/fixtures/thesis_worked_example.toml --out doc/equations_example.txt` |
| `doc/equations_check.txt` | `trisub compensation --check tests/cases/prediction/design_point.toml --out doc/equations_check.txt` |

Each generated record in `doc/` names the command that wrote it.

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

Every target creates `.venv` first if it is missing. `make` with no target runs `netlist`, `layout` and `check-layout`.

| Target | Runs first | Result |
|---|---|---|
| `tables` | | the gm/ID tables in `build/tables/`, built again only when the table code or the virtual environment changes |
| `size` | `tables` | `trisub size`, which rewrites the sizes, schematics, symbols, the mirror bench's ranges and `doc/sizing.rst` |
| `schematic` | | rewrites the schematics of the three cells and the symbols of `ota_core` and `ota` from the sizes |
| `netlist` | | xschem netlists of the cells and benches in `build/netlist/` and `build/benches/` |
| `layout` | | the Magic script and GDS of `ota_mirrors` in `build/layout/` |
| `check-layout` | `layout` | the common-centroid and dummy check on the GDS |
| `sweep` | `netlist` | the DC sweep of the mirror network at tt for the design note |
| `signoff` | `netlist`, `layout`, `check-layout` | `signoff run signoff/ota.toml` |
| `test` | `netlist`, `layout`, `tables` | the pytest suite |
| `characterise`, `datasheet` | | not built yet. Each prints a line and exits with status 1 |
| `clean` | | removes `build/` |

## Documents

| Document | File | Contents |
|---|---|---|
| Mirror network | `doc/mirrors.rst` | design note of the mirror network: current plan, hand calculation, sizes, compliance ranges and sweep results |
| Requirements on the core | `doc/core_requirements.rst` | the rules that the first mirror network set for the core |
| Core and sizer design note | `doc/core.rst` | how the core is sized, the results against the plan's stand-in, the top cascode's headroom, the hand-over and the tail fault |
| Sizing report | `doc/sizing.rst` | written by `trisub size`: targets, inversion levels, the top mirror levels tried, passes, the loop-deck search, device sizes, compensation, prediction and operating point at every corner, and the misses |
| gm/ID tables | `doc/tables.rst` | what the tables hold, how to build them and look a value up, accuracy and benchmark |
| Compensation equations and the small-signal prediction | `doc/equations.rst` | the compensation equations, the thesis's worked example beside them, and the small-signal prediction against ngspice |
| Design review | `doc/design_review.rst` | the review findings and the test or run that covers each |
| | `signoff/pending` | every row, cell, bench and fault of the specification that is not built or not met yet |
