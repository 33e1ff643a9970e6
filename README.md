# ICHOR

ICHOR is a 7-track standard-cell library for IHP SG13G2 that carries the 2-phase bundled-data pipeline
controllers of the survey "Investigation of Asynchronous Pipeline Circuits Based on Bundled-Data Encoding"
(micropipeline, Mousetrap, Click) into blocks that OpenROAD places and routes.

Rows are 2.94 um (7 x 0.42 um, the kit's Metal1 pitch) on a 0.48 um site, `ichor7t`; VSS and VDD rails on
Metal1 at the row edges, pins on Metal1 only, and sg13_lv_nmos and sg13_lv_pmos at 1.2 V. Logic cells carry no
well ties: the `tap` cell does, and the flow places it in every row. Views: a CDL schematic for LVS, a KLayout
PCell layout source, GDS, a LEF abstract written from the GDS, a Verilog model, and Liberty at typ_1p20V_25C and
slow_1p08V_125C (ICHOR architecture, sections 3 to 6).

Drawn now: `c2r_x1` (Muller C-element with active-low reset), `c2a_x1` (asymmetric C-element), `xnr2_x1`
(two-input XNOR, the Mousetrap enable), `clken_x1` (the Click enable, Y = !A.B.C + A.!B.!C), `tap` and `fill1`.
Planned: dlh_x1, dfrq_x1, inv_x1, inv_x4, buf_x2 and tiehl, then the FIFO demonstrators; every cell, view and
figure not built or not met yet is a row of `signoff/pending`.

Cell benches (ICHOR architecture, section 8): the function bench runs each drawn cell's CDL at both corners
against its Verilog model, through a walk that takes every single-input change from every reachable state (the
C-elements) or every transition between input vectors, several inputs at once included (xnr2_x1, clken_x1); it
counts and reports glitches, and fails on one where a single input changed (pytest runs it). The hold bench,
on the extracted netlists, is signoff's [[bench]] hold_c2r_x1 and hold_c2a_x1 with their [[spec]] rows: each
stored value held after the input walk with the most charge sharing and after 5 fC injected at the state node,
and the critical charge (doc/hold.md, beside the kit's sg13g2_dlhq_1).

## Set-up and test

On a fresh machine, from the repository's root:

    make         # makes the Python venv (build/venv) and builds build/gds/*.gds and build/lef/*.lef
    make test    # the same, then pytest and `signoff run signoff/ichor.toml`

`make test` prints signoff/pending and fails on a failed test or on any sign-off verdict but SIGNOFF PASS or
SIGNOFF OPEN. CI runs `.ci/run`, which runs `make apt` and then `make test`.

Other targets: `make gds`, `make lef`, `make lef-update` (copies build/lef/*.lef to the committed lef/),
`make signoff` (the sign-off alone), `make function` (the function bench), `make hold-report` (the hold bench on
the C-elements and the kit's latch, writing doc/hold.md; not run by CI), `make venv`, `make apt` (Debian
packages, as root), `make clean`.
`CELLS="c2r_x1 tap"` limits gds, lef and lef-update to those cells; `NPROC=N` sets the build's jobs.

## Sign-off

The project needs the `signoff` command, the project's sign-off tool. It is provided on the machine and is not
part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything not
met is listed in signoff/pending; there is no release while that file holds a row.

## Folders

    ichor/         the Python package: rules.py (kit rule values), template.py (the row template),
                   pcells/ (KLayout PCells), build.py (GDS), lef.py (LEF), kit_drc.py (runs the kit's
                   KLayout DRC deck serially and reads its report: every rule table proven present),
                   spice.py (the one ngspice runner: a run folder and one thread a run, the corner's
                   models, a strictly read log), model.py (a cell's Verilog model as a state table, by Icarus)
    cells/CELL/    CELL.cdl (schematic), CELL.py (layout source), CELL.v (model), one folder a cell
    tech/          the ichor7t site LEF (the OpenROAD flow platform comes with the routing part)
    lef/ lib/      generated views, committed
    benches/       cell benches that write ngspice decks and run them through ichor/spice.py:
                   function.py, hold.py (signoff's hold benches), hold_report.py (writes doc/hold.md)
    tb/            Icarus benches
    signoff/       ichor.limits.toml (locked), ichor.toml, pending
    tests/         pytest; tests/cases/ holds the project's own test inputs: planted cases (kit_drc/, cut
                   from real runs of the kit's DRC deck by its make_cases.py; hold/, a dynamic latch for the
                   hold bench's hand calculation; function/, two glitching cells for the function bench's
                   glitch count) and tests/cases/faults/, the planted-fault patches of
                   signoff's [[fault]] entries (c2r_x1's keeper cut, c2a_x1's A and B swapped)
    doc/          template.md (the row template's values), cells.md (cells, areas), review.md (design review
                   findings and what shows each), ci.md (CI times), hold.md (the hold bench's figures);
                   datasheets later
    tools/         plan_cell.py, the search aid that found the drawn cells' column orders and Metal1 rows (not
                   part of the build)
    build/         everything built: venv, GDS, LEF, sign-off output; never committed

## Tools

KLayout (and its Python module `klayout`, installed in the venv), Magic, netgen, ngspice and Icarus Verilog
(`iverilog`, `vvp`), all from the machine; Python 3.11 (`python3`); GNU make and patch. The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`.
