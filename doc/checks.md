# ICHOR checks and benches

## 1. Rule values and the row template

Every kit rule value that the template and the PCells use is quoted in ichor/rules.py from "SG13G2 Layout
Rules" (IHP, Rev. 0.4), with the kit's rule name and the section that states it. Lengths are in um and areas in
um2. tests/test_rules.py compares every value with the default rule-value table of the kit's KLayout DRC deck
(sg13g2_tech_default.json) and fails on any difference and on a name it cannot find there. No other file types a
rule value. ichor/template.py derives every dimension of the row from these values and from the kit's technology
LEF (the Metal1 and Metal2 pitches and Via1_XY, the access via), and doc/template.md is generated from it.
derive() takes the rule values as a dict, so that a test can change one value in a copy and see what moves.

Coordinates are in um from the cell's lower-left corner, with the VSS rail centred on y = 0 and the VDD rail on
the row's top edge. tapcell places the inner-row taps at twice its distance, starting at the distance or twice
it, and the tap is also the end cap. The farthest Activ is then the distance less the tie's half width from a
tie along the row, plus the offset from the PMOS Activ to the NWell tie, which stays within LU.a and LU.b with one
site spare for tapcell's snapping.

## 2. ngspice runner

ichor/spice.py is the one ngspice runner of the project. Its entry points are listed in the following table.

| call | what it does |
|---|---|
| run(deck, folder) | writes folder/deck.sp and folder/.spiceinit and runs `ngspice -b` with one thread |
| run_many(jobs, workers) | runs each (deck, folder) in its own folder, by default one worker a core that the process may use (taskset narrows it); results come back in job order, and the first failure is raised once every run has ended |
| header(corner) | the corner's model, temperature and supply lines, from signoff/ichor.limits.toml |
| subckt_ports(text, cell) | the port list of a .SUBCKT line, with + continuations joined and parameters left out |
| cdl_to_spice(text) | a hand-written CDL made simulable: M devices become X calls, because the kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits in its ngspice models |

A deck prints its figures as "name = number" lines. A run fails with SpiceError on a non-zero exit, on any error
line in the log (an error, a failed measure, a too-small time step, an aborted simulation and the like), and on a
figure printed twice or printed as something that is not a finite number. Nothing is retried and nothing is
bounded by seconds, because a deck bounds its own work by the number of its transients.

## 3. Verilog model reader

ichor/model.py reads a cell's Verilog model as a state table by simulating it in Icarus, and the function and
hold benches compare with it. Its entry points are listed in the following table.

| call | what it does |
|---|---|
| Model(cell, verilog_files) | compiles a bench around the cell's module once (iverilog) |
| outputs(vectors) | the output after each input vector of a sequence of 1 to 4096 vectors, 10 ns apart (vvp): 0, 1, x or z |
| graph() | the reachable states (vector, Q) from the first vector, in counting order, that sets Q from power-up, with each single-input change an edge and the path that reaches each state |
| tour(graph, start) | one walk through every edge, the lowest-numbered untaken edge first, else the shortest way to the nearest state that still has one |
| walks(graph, length) | every walk of that many edges, with the path that reaches its first state |

A vector is a string of 0 and 1, one character an input in the module's port order. Only modules with exactly
one output and no inout are read. A model that leaves Q at x or z in a reached state, a port list that cannot be
read, or a failed compile or run raises ModelError.

## 4. Function bench

`python -m benches.function [CELL ...]` runs the bench on c2r_x1, c2a_x1, xnr2_x1 and clken_x1 by default
(options --out, default build/bench/function, --workers and --root). Each cell's CDL runs at every corner of the
specification, one run folder a cell and corner and one thread a run, and the expected outputs come from Icarus
on cells/CELL/CELL.v and cells/ichor7t_udp.v. A combinational cell walks an Euler circuit of its transition
graph, n^2 - n + 1 vectors long for n input vectors. Each vector is held for 5 ns (the cells settle within
0.5 ns at the slow corner), the inputs change with 100 ps ramps, the output carries 5 fF and is read 0.2 ns before
the next step, and the largest time step is 20 ps.

Besides a missed step, the bench fails (exit 1) on a model value that is neither 0 nor 1, a failed run, a missing
figure, a step with fewer half-supply crossings than its change needs, and a waveform that is missing, garbled or
too short. It prints "function bench: PASS ..." or one "function bench: FAIL ..." line a miss, and one
"function bench: glitches ..." line a cell and corner. The walk, the pass criteria and the last report are in
doc/cells.md, section 8.

## 5. Hold bench

The hold bench is started in two ways, listed in the following table.

| command | use |
|---|---|
| `python -m benches.hold CELL` | signoff's [[bench]] command, which reads SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD and SIGNOFF_DIR |
| `python -m benches.hold CELL --netlist F --corner NAME [--out DIR]` | any extracted netlist at a corner of the specification (default build/extracted/CELL.spice and build/bench/hold/CELL/CORNER) |

PDK_ROOT must be set. The bench knows c2r_x1 and c2a_x1, whose state node is n, and the kit's sg13g2_dlhq_1,
whose storage node is qint. A state node must be a schematic net, so that it keeps its name after extraction.
The bench fails (exit 1) on a failed run or a missing figure, a state node that is not at a rail before the last
change or sits at the same rail for both values, a charge not delivered within 2%, no flip at 200 fC, and flips
that do not rise with the charge. Nothing is printed as a zero in their place. Figures are printed as
"name = number", and lines starting with # give each target's walk and last bracket.

`make hold-report` (benches/hold_report.py) extracts c2r_x1, c2a_x1 and sg13g2_dlhq_1 with
`signoff extract signoff/ichor.toml`, runs the bench on each at each corner in build/bench/hold/CELL/CORNER/, and
writes doc/hold.md, which describes the method and gives the figures. It is not run by CI, and it took
5 min 47 s on 2 cores on 2026-12-20. It exits 1 and leaves doc/hold.md untouched when a run fails.

## 6. Kit DRC deck

ichor/kit_drc.py runs the kit's run_drc.py as `run_drc.py --path=GDS --run_dir=DIR --topcell=TOP --no_density
--mp=1` (the main rule set and the maximal one, no density rules), with its output in DIR/deck.out, and reads the
report. With --mp above 1, run_drc.py runs each rule table as a KLayout process of its own, only logs a table
whose process fails, merges the other results and still prints "Passed" with exit status 0. With --mp=1 a crash
raises out of the script, with a non-zero exit and no merged results.

A run counts only when every condition of the following table holds.

| condition | fails on |
|---|---|
| exit status | other than 0 or 1, or disagreeing with the error count |
| verdict | no closing Passed or Failed line, more than one, or one that disagrees with the count |
| log | a Python traceback, a KLayout "ERROR:" line, or an ERROR or CRITICAL line of run_drc.py other than its own verdict lines |
| maximal rule set | its "Rule NAME: N error(s)" lines and its closing count missing, not adding up, or disagreeing with the one merged *_full.lyrdb |
| tables | a table that the deck asks for absent from the merged results, or a category that no table outputs |

The tables are the main deck's "# %include rule_decks/GROUP/FILE.drc" lines and sg13g2_maximal.drc, and each
table's rule names come from its own .output(...) calls. A table is present when at least one category of the
results is a name that it outputs and no other table can. A rule name built in Ruby ("M#{met_no}.a") is read as
a pattern whose interpolations match any text, and a category that patterns of two tables match proves neither.
A missing main deck or included file, a deck with no table, a table that outputs no rule, a rule name that is not
a string literal, and two tables sharing a name raise DeckError. The reader does not prove that every rule of a
present table ran (doc/design_review.rst, section 8).

The planted cases in tests/cases/kit_drc/ are cut from real runs on cell tap by
`build/venv/bin/python tests/cases/kit_drc/make_cases.py`, which is not run by CI and needs the kit, KLayout and
the venv (about two minutes). It runs a copy of the kit's DRC folder twice with --mp=2. clean_mp2 is the deck as
the kit ships it, psd_crash_mp2 has a Ruby raise after the first log line of the pSD table, and psd_missing is
psd_crash_mp2's output with the failure lines taken out, so that only the missing table shows. Each case keeps
the run's output without its progress lines, behind a header with the exit status, and the merged results with
category names only.

## 7. Characteriser and delay comparison

The characteriser (ichor/char, doc/characterisation.md) is product code with its own tests, which run on
synthetic ngspice logs and one planted cell. Their files are listed in the following table.

| file | what it holds |
|---|---|
| tests/test_char.py | the log readers on good, short, garbled and error logs; the output 1.001 x past its settled band before and after a step; the slowest side state and the greatest pin charge in both orders; each session's levels against the cell's Verilog model; the kit grid and the library's grid; the specify blocks and their markers; the hand calculation |
| tests/test_liberty_views.py | each committed lib/*.lib against build/extracted (netlist sha256, so a stale Liberty fails), build/gds/CELL.json (area) and the cells of signoff/ichor.toml |
| tests/test_kit_compare.py | benches/kit_compare.py: one composition path against the same sum written out in the test from numbers of the kit Liberty, the worst arc in both orders, a missing or cut Liberty, a point off a table's index, and doc/delay.md not stale; energy per output cycle and leakage (the greatest arc in both orders, a missing internal_power group, power template or cell_leakage_power, a ratio just past 1.0), and xnr2_x1's A when B energy simulated again by a deck of its own |
| tests/test_surface.py | ichor/char/surface.py: a point just past and just within its band at an interior point, an edge and a corner, a bend along either index passing, unreadable tables; the planted table tests/cases/char/power_outlier.lib failing at its P5-3 entry; every power table of lib/ |
| tests/test_grid.py | the committed Liberty within 3% of ngspice after each side state's slowest walk at two points between the grid (benches/grid_bench.py), and a run without build/char/walks.json failing |

The hand calculation runs the real table and leakage decks on tests/cases/char/rcinv.spice, an inverter built of
an ideal inverting source and two one-way resistors (2.5 kohm charging, 10 kohm discharging) with 5 fF on its
input and 1 Mohm across the supply. Delay and slew of a straight ramp into each RC, the pin capacitance, the
leakage V^2/R and an internal energy of zero are computed in the test and must agree within 2%, where a swapped
edge moves the delay by a factor of 3 to 4.

## 8. Cell planner

tools/plan_cell.py is the search aid that found the column orders and Metal1 rows of c2r_x1, c2a_x1, xnr2_x1 and
clken_x1. It is not part of the build, and the builder checks whatever source it is given. It is run as
`python3 tools/plan_cell.py CELL`, with CELL one of c2a_x1, c2r_x1, xnr2_x1, clken_x1, clken_16 (the 16-device
clken_x1 drawn before its fingers) and clken_c3. xnr2_x1 takes about a minute, clken_16 and clken_c3 some minutes.
It takes the gate orders whose NMOS and PMOS diffusion paths need at most one break each, routes each plan on the
rows N1 N2 L H P1 P2 (one net at a time in 12 net orders, or all nets at once by negotiated congestion for the
cells marked so), keeps the plans whose pins have room for an access via, and prints their count and up to 15 of
the narrowest. A cell marked "wide" contacts every gate on row L, so that its PMOS may be 1.01 um wide, and a
cell may also fix the rows of single gates. clken_x1 has twelve gates, too many to try every order, so its entry
gives the columns and only the Metal1 is searched, from 11 seeds, with the fingers of one net joined in poly (one
gate contact a group). A printed plan may still need a pin widened (M1.d) or space for an access via.

## 9. Flow checks

The routed block is judged by signoff's routed check (the kit's DRC and LVS of its GDS). The project's own flow
checks cover what signoff does not look at, and pytest runs them on the block that `make flow` leaves in
build/flow/cells. They are listed in the following table.

| check | what it fails |
|---|---|
| ichor/platform.py check | a die or row origin off the 0.48 x 2.94 um grid, and any access point of a placed cell (from build/gds/CELL.json, in the cell's flip) off the floorplan DEF's Metal2 X or Metal1 Y tracks |
| ichor/flow.py check_kept | an instance of the structural Verilog missing from the routed database or with another master, an instance the flow added beyond tap and fill1, an instance not placed, and any instance whose VDD or VSS pin is not on that net |
| ichor/flow.py check_flips | a master of the structural Verilog never placed upright (N or FN) or never flipped (FS or S) |
| ichor/flow.py check_pin_vias | a Via1 in the routed nets that the flow's technology LEF does not define, so a pad 0.29 um tall |

Their tests are in tests/test_platform.py (made-up DEFs) and tests/test_flow.py (the routed block and made-up
dumps). The track check is tested with an access point one database unit off its track, a point one track past
the end of a TRACKS line, each flip against tracks that only the right transform meets, and missing or garbled
TRACKS, an unplaced cell, an unknown master and a missing DEF, which must fail. The planted track script
tests/cases/faults/tracks_kit_offset.patch sets the Metal2 offset to the kit LEF's 0.0. The test applies it to a
copy of tech/ichor7t/, makes the floorplan's tracks anew from that copy with OpenROAD, and needs exactly every
access point of the placed logic cells to fail. The same procedure on the unpatched script must pass. An
unreadable instance dump, an unfinished one, and a Verilog statement that is not an instance or a declaration
fail as well.
