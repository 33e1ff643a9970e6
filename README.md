# ICHOR

ICHOR is a 7-track standard-cell library for IHP SG13G2 that carries the 2-phase bundled-data pipeline
controllers of the survey "Investigation of Asynchronous Pipeline Circuits Based on Bundled-Data Encoding"
(micropipeline, Mousetrap, Click) into blocks that OpenROAD places and routes.

## 1. Library

Rows are 2.94 um (7 x 0.42 um, the kit's Metal1 pitch) on a 0.48 um site, `ichor7t`. The VSS and VDD rails run on
Metal1 at the row edges, pins are on Metal1 only, and the devices are sg13_lv_nmos and sg13_lv_pmos at 1.2 V.
Logic cells carry no well ties. The `tap` cell does, and the flow places it in every row. The views are a CDL
schematic for LVS, a KLayout PCell layout source, GDS, a LEF abstract written from the GDS, a Verilog model, and
Liberty at typ_1p20V_25C and slow_1p08V_125C (ICHOR architecture, sections 3 to 6).

Drawn now are `c2r_x1` (Muller C-element with active-low reset), `c2a_x1` (asymmetric C-element), `xnr2_x1`
(two-input XNOR, the Mousetrap enable), `clken_x1` (the Click enable, Y = !A.B.C + A.!B.!C), `tap` and `fill1`
(doc/cells.md). dlh_x1, dfrq_x1, inv_x1, inv_x4, buf_x2 and tiehl are planned, and then the FIFO demonstrators.
Every cell, view and figure not built or not met yet is a row of `signoff/pending`.

Every landing characterises every drawn cell at both corners on its extracted netlist and writes its Liberty
(doc/characterisation.md), and signoff holds the committed lib/*.lib to that rebuild. The delays, energy per output
cycle and leakage beside the kit's cells are in doc/delay.md.

The library has its own platform for OpenROAD-flow-scripts (ORFS) in tech/ichor7t/, and every landing places and
routes demo/cells, a block of every drawn row cell in both flips, through it to a GDS that signoff's routed check
takes through the kit's DRC and LVS (doc/flow.md).

The cell benches (ICHOR architecture, section 8) run on every landing. The function bench runs each drawn cell's
CDL at both corners against its Verilog model and counts glitches (doc/cells.md, section 8). The hold bench runs
on the extracted netlists of the C-elements as signoff's hold_c2r_x1 and hold_c2a_x1 with their spec rows
(doc/hold.md, beside the kit's sg13g2_dlhq_1).

## 2. Set-up and test

On a fresh machine, from the repository's root:

    make         # makes the Python venv (build/venv), build/gds/*.gds and build/lef/*.lef, and routes demo/cells
    make test    # the same, then the Liberty (make lib), pytest and `signoff run signoff/ichor.toml`

`make test` prints signoff/pending and fails on a failed test or on any sign-off verdict but SIGNOFF PASS or
SIGNOFF OPEN. CI runs `.ci/run`, which runs `make apt` and then `make test`.

The other targets are listed in the following table.

| target | what it does |
|---|---|
| `make gds`, `make lef` | the layouts and LEF abstracts in build/ |
| `make lef-update` | copies build/lef/*.lef to the committed lef/ |
| `make lib` | extracts every cell and writes build/lib/*.lib at both corners; `CELL=NAME` characterises one cell and takes the others from the cache |
| `make lib-update` | copies build/lib/*.lib to the committed lib/, rewrites the Verilog specify blocks from the typical Liberty, writes the walk spreads into doc/characterisation.md (`python -m ichor.char.report`) and doc/delay.md (`python -m benches.kit_compare`) |
| `make platform` | the flow's technology LEF, build/platform/ichor7t_tech.lef (the kit's, with only the pin-access Via1 definitions) |
| `make flow` | demo/cells through ORFS on the ichor7t platform into build/flow/cells, its floorplan DEF, and the picture build/cells.png |
| `make signoff` | the sign-off alone, on what build/ holds |
| `make function` | the function bench |
| `make grid-bench` | the Liberty against ngspice at every box centre of its grid, writing the summary into doc/characterisation.md, section 8 (`RUN=` names the run; about a minute on 8 cores, not run by CI) |
| `make hold-report` | the hold bench on the C-elements and the kit's latch, writing doc/hold.md (not run by CI) |
| `make sizing` | the sizing alternatives of benches/sizing/ as schematics beside the kit, writing doc/sizing.md (about 30 minutes on 8 cores, not run by CI) |
| `make venv` | the Python venv |
| `make apt` | the Debian packages, as root |
| `make clean` | removes build/ |

`CELLS="c2r_x1 tap"` limits gds, lef and lef-update to those cells, and `NPROC=N` sets the build's jobs. The
characteriser uses every core the process may use.

## 3. Sign-off

The project needs the `signoff` command, the project's sign-off tool. It is provided on the machine and is not
part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything not
met is listed in signoff/pending, and there is no release while that file holds a row.

## 4. Folders

The folders of the repository are listed in the following table.

| folder | contents |
|---|---|
| ichor/ | the Python package: kit rule values (rules.py), the row template (template.py), the KLayout PCells (pcells/), the GDS builder (build.py), the LEF writer (lef.py), the kit DRC deck runner and reader (kit_drc.py), the ngspice runner (spice.py), the Verilog model reader (model.py), the characteriser (char/), the platform's generated files and track check (platform.py) and the routed block's checks (flow.py) |
| cells/CELL/ | CELL.cdl (schematic), CELL.py (layout source) and CELL.v (model), one folder a cell; cells/ichor7t_udp.v holds the C-elements' primitives |
| tech/ | the ichor7t site LEF, and tech/ichor7t/, the ORFS platform (config.mk, the track and row scripts generated by ichor/platform.py, tapcell, PDN and hooks) |
| demo/ | demo/cells (structural Verilog, config.mk, SDC) and picture.py, the PNG of a routed block |
| lef/ | the generated LEF abstracts, committed |
| lib/ | the generated Liberty of both corners, committed |
| benches/ | the cell benches, which write ngspice decks and run them through ichor/spice.py: function.py, hold.py and hold_report.py; kit_compare.py (our delay, energy and leakage beside the kit's, from Liberty), grid_bench.py (the Liberty between its grid points against ngspice) and sizing.py with its tables in benches/sizing/ (sizing alternatives before layout, doc/sizing.md, not run by CI) |
| signoff/ | ichor.limits.toml (locked), ichor.toml and pending |
| tests/ | pytest; tests/cases/ holds the project's own test inputs, tests/cases/faults/ the planted-fault patches of signoff's faults check |
| doc/ | the documents: cells.md, characterisation.md, delay.md, sizing.md, template.md, hold.md, flow.md, checks.md, ci.md and design_review.rst |
| tools/ | plan_cell.py, the search aid that found the drawn cells' column orders and Metal1 rows (not part of the build) |
| build/ | everything built, never committed |

The plan (ICHOR architecture, section 2) adds folders that do not exist yet: ichor/checker/ (the FIFO
timing-constraint checker), ichor/datasheet.py and doc/datasheets/, the FIFO demonstrators and their kit twins in
demo/, tb/ (the Icarus benches) and tests/fixtures/ (files taken from elsewhere). Each comes with the part that
needs it, and those parts are rows of signoff/pending.

## 5. Tools

KLayout, Magic, netgen, ngspice, Icarus Verilog (`iverilog`, `vvp`), OpenROAD, Yosys and ORFS (in `$FLOW_HOME`,
/opt/orfs/flow by default) come from the machine, as do Python 3.11
(`python3`), GNU make and patch. The venv holds KLayout's Python module `klayout`, liberty-parser (the Liberty
writer's and readers' parser) and pytest. The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`.
