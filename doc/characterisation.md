# ICHOR characterisation

## 1. Method

The Liberty of the ichor7t cells is characterised by ichor/char on the netlist that `signoff extract
signoff/ichor.toml` writes for each cell (build/extracted/CELL.spice, Magic's extraction with wiring capacitance),
which is the netlist that signoff's arcs check simulates again. Each corner of the limits file is characterised
with the kit's MOS models of that corner (cornerMOSlv.lib, mos_tt or mos_ss), its temperature and its supply, as
listed in the following table.

| corner | models | supply (V) | temperature (C) | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 | lib/ichor7t_typ_1p20V_25C.lib |
| slow_1p08V_125C | mos_ss | 1.08 | 125 | lib/ichor7t_slow_1p08V_125C.lib |

Delays are taken at 50% of the supply and slews from 20% to 80%, the kit Liberty's thresholds. Each input is
driven by a straight ramp whose 20% to 80% time is the table's input slew, so its full swing takes slew / 0.6.
The tables are 8 x 7 on the library's own index (section 8), input slews 18.6 ps to 1.263 ns and loads 1 to
108 fF, which holds the kit's points that doc/delay.md reads. The load is an ideal capacitor on the output, fed
through a 0 V source that measures the charge it takes.

## 2. Sessions and arcs

A cell's arcs are measured in sessions, one ngspice run over every point of the grid. A session starts from an
input vector and walks through a few input steps (ichor/char/cells.py). Every step is a transient of its own,
which starts held at the state that the slowest walk into it leaves (section 3) and moves one input. A step that
moves the output gives that point's delay, output slew and supply energy, and every step gives its input's
charge. A step that leaves the output where it was is simulated at one point only, for its input's charge, and
starts at the operating point of the state before it (the output guessed at its level there, so that a
C-element's hold state is the intended one). Points are swept with `alterparam` and `reset`, so ngspice starts
once a session.

Each Liberty arc is keyed by its related pin and its `when`. Where an output edge can be reached from more than
one side state that the `when` allows, each such state has its own session and the arc takes, at each point,
the slowest of them with that state's slew, and the greatest energy of them (section 9). The arcs of the drawn cells are listed in the following
table.

| cell | arc | when | sense | output edges | side states timed |
|---|---|---|---|---|---|
| c2r_x1 | A to Q | none | positive | rise, fall | B = 1 for the rise, B = 0 for the fall |
| c2r_x1 | B to Q | none | positive | rise, fall | A = 1 for the rise, A = 0 for the fall |
| c2r_x1 | RESET_B to Q | none | positive | rise, fall | A = B = 1 for the rise; slowest of AB = 11, 10 and 01 holding 1 for the fall |
| c2a_x1 | A to Q | none | positive | rise, fall | B = 1 for the rise; slowest of B = 1 and B = 0 holding 1 for the fall |
| c2a_x1 | B to Q | none | positive | rise only | A = 1 |
| xnr2_x1 | A to Y | B, !B | positive, negative | rise, fall | the other input |
| xnr2_x1 | B to Y | A, !A | positive, negative | rise, fall | the other input |
| clken_x1 | A to Y | B&C, !B&!C | negative, positive | rise, fall | the other two inputs |
| clken_x1 | B to Y | !A&C, A&!C | positive, negative | rise, fall | the other two inputs |
| clken_x1 | C to Y | !A&B, A&!B | positive, negative | rise, fall | the other two inputs |

The C-elements carry a statetable (internal node IQ) and their output pin names it as its internal node; the
combinational cells carry their function. Reset rising raises Q of c2r_x1 when A = B = 1, so RESET_B to Q has
both edges. B of c2a_x1 only ever raises Q, and its specify path gives the rise delay to both edges. tap and fill1
have area and no pins.

## 3. Input history

An inner node that no conducting path ties to a rail in some input state keeps the charge of an earlier state,
so a delay from that state depends on how it was reached. For every measured step the characteriser therefore
takes every walk of up to three single-input changes into its side state (the inputs and the output before the
step), each from the operating point of a settled start, generated from the cell's function or statetable
(ichor/char/walks.py). A walk whose output does not end at the side state's level is left out, and a side state
with no walk stops the run. A two-input cell has 15 walks into each side state, a three-input one 40, and a
C-element 9 to 56 by how many starts hold either output.

One search deck a side state and corner simulates each walk and then the step at 96.6 ps and 23.4 fF, each
change a step time apart, and checks the output at the end of every change. The walk with the greatest delay,
compared to 0.1 ps and the first of equals, is the step's walk. The same run reads the volts of every inner node
of the extracted netlist and of the output where the step starts, and every point of the step's table starts
held at them (an `.ic` on each node, released when the transient starts). Each table is thus that of the
slowest walk, without the walk being simulated again at every point. At slow_1p08V_125C, 18.6 ps and 1 fF,
xnr2_x1's B to Y fall (A = 1) from that state is within 0.5% of the same walk simulated in full, while its
fastest walk is more than 3% faster (tests/test_walks.py).

The spread of a side state is the difference between its slowest and fastest walk over the fastest, at the
search point. At lighter loads the spreads are larger, above 3% on arcs that are not listed here, so this
table and the `ichor_fastest_*` figures hold at 96.6 ps and 23.4 fF alone. An arc whose spread exceeds 3% is
redrawn so that no inner node floats in that state. Where a
spread above 3% is kept, the timing group also carries `ichor_fastest_cell_rise` or `ichor_fastest_cell_fall`
(ns, the fastest walk over the arc's side states at 96.6 ps and 23.4 fF) and `ichor_fastest_walk_rise` or
`ichor_fastest_walk_fall` (that walk), for the checker's early paths, and the arc stands as a row of
signoff/pending. The spreads of `make lib` on commit 5776ffc (2026-12-20, 8 workers, written by `make
lib-update`) are given in the following table, where a spread above 3% is set in bold.

<!-- walk spreads: generated by python -m ichor.char.report from build/char/walks.json; do not edit -->

| cell | arc | when | edge | side state | walks | typ fastest (ps) | typ slowest (ps) | typ spread | slow fastest (ps) | slow slowest (ps) | slow spread | slowest walk (typ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c2r_x1 | A to Q | none | rise | A0 B1 RESET_B1 Q0 | 30 | 287.7 | 294.9 | 2.50% | 447.2 | 459.3 | 2.72% | A0 B1 RESET_B0 Q0 > RESET_B1 |
| c2r_x1 | A to Q | none | fall | A1 B0 RESET_B1 Q1 | 16 | 220.9 | 220.9 | 0.00% | 338.3 | 338.3 | 0.00% | A1 B0 RESET_B1 Q1 |
| c2r_x1 | B to Q | none | rise | A1 B0 RESET_B1 Q0 | 30 | 276.7 | 282.5 | 2.11% | 426.5 | 436.0 | 2.24% | A1 B0 RESET_B0 Q0 > RESET_B1 |
| c2r_x1 | B to Q | none | fall | A0 B1 RESET_B1 Q1 | 16 | 228.5 | 229.8 | 0.55% | 355.1 | 356.7 | 0.45% | A0 B1 RESET_B1 Q1 |
| c2r_x1 | RESET_B to Q | none | fall | A1 B1 RESET_B1 Q1 | 56 | 198.1 | 198.9 | 0.41% | 294.0 | 295.2 | 0.42% | A0 B1 RESET_B1 Q0 > A1 |
| c2r_x1 | RESET_B to Q | none | rise | A1 B1 RESET_B0 Q0 | 44 | 279.4 | 293.0 | **4.86%** | 435.0 | 456.3 | **4.90%** | A1 B0 RESET_B0 Q0 > B1 A0 A1 |
| c2r_x1 | RESET_B to Q | none | fall | A1 B0 RESET_B1 Q1 | 16 | 190.5 | 190.5 | 0.00% | 282.9 | 282.9 | 0.00% | A1 B0 RESET_B1 Q1 |
| c2r_x1 | RESET_B to Q | none | fall | A0 B1 RESET_B1 Q1 | 16 | 198.6 | 199.6 | 0.50% | 295.7 | 297.0 | 0.42% | A0 B1 RESET_B1 Q1 |
| c2a_x1 | A to Q | none | rise | A0 B1 Q0 | 17 | 151.0 | 152.5 | 1.02% | 230.4 | 232.4 | 0.86% | A0 B1 Q0 |
| c2a_x1 | A to Q | none | fall | A1 B1 Q1 | 20 | 119.8 | 119.8 | 0.02% | 171.2 | 171.2 | 0.01% | A1 B1 Q1 |
| c2a_x1 | A to Q | none | fall | A1 B0 Q1 | 9 | 122.0 | 122.6 | 0.50% | 175.1 | 175.8 | 0.43% | A1 B0 Q1 |
| c2a_x1 | B to Q | none | rise | A1 B0 Q0 | 9 | 155.1 | 155.1 | 0.00% | 227.5 | 227.5 | 0.00% | A1 B0 Q0 |
| xnr2_x1 | A to Y | B | rise | A0 B1 Y0 | 15 | 172.5 | 173.5 | 0.56% | 258.9 | 260.2 | 0.51% | A0 B1 Y0 |
| xnr2_x1 | A to Y | B | fall | A1 B1 Y1 | 15 | 169.8 | 169.9 | 0.08% | 254.4 | 254.8 | 0.14% | A1 B0 Y0 > B1 |
| xnr2_x1 | A to Y | !B | fall | A0 B0 Y1 | 15 | 173.2 | 176.3 | 1.79% | 266.6 | 270.9 | 1.64% | A0 B0 Y1 |
| xnr2_x1 | A to Y | !B | rise | A1 B0 Y0 | 15 | 196.4 | 199.0 | 1.33% | 292.8 | 296.0 | 1.11% | A1 B0 Y0 |
| xnr2_x1 | B to Y | A | rise | A1 B0 Y0 | 15 | 171.4 | 171.4 | 0.00% | 253.4 | 253.4 | 0.00% | A1 B0 Y0 |
| xnr2_x1 | B to Y | A | fall | A1 B1 Y1 | 15 | 188.7 | 195.6 | **3.67%** | 287.4 | 300.6 | **4.58%** | A0 B1 Y0 > A1 |
| xnr2_x1 | B to Y | !A | fall | A0 B0 Y1 | 15 | 129.6 | 132.4 | 2.15% | 199.4 | 203.5 | 2.04% | A0 B0 Y1 |
| xnr2_x1 | B to Y | !A | rise | A0 B1 Y0 | 15 | 189.3 | 189.3 | 0.00% | 282.8 | 282.8 | 0.00% | A0 B1 Y0 |
| clken_x1 | A to Y | B&C | fall | A0 B1 C1 Y1 | 40 | 113.8 | 113.9 | 0.01% | 162.7 | 162.7 | 0.02% | A0 B1 C1 Y1 |
| clken_x1 | A to Y | B&C | rise | A1 B1 C1 Y0 | 40 | 206.6 | 223.7 | **8.30%** | 311.5 | 336.1 | **7.89%** | A1 B1 C0 Y0 > C1 |
| clken_x1 | A to Y | !B&!C | rise | A0 B0 C0 Y0 | 40 | 218.9 | 267.2 | **22.08%** | 329.6 | 408.5 | **23.92%** | A0 B1 C0 Y0 > B0 |
| clken_x1 | A to Y | !B&!C | fall | A1 B0 C0 Y1 | 40 | 187.5 | 187.5 | 0.01% | 284.2 | 284.2 | 0.02% | A1 B0 C0 Y1 |
| clken_x1 | B to Y | !A&C | rise | A0 B0 C1 Y0 | 40 | 261.9 | 262.9 | 0.40% | 400.9 | 402.3 | 0.33% | A0 B0 C1 Y0 |
| clken_x1 | B to Y | !A&C | fall | A0 B1 C1 Y1 | 40 | 207.0 | 212.6 | 2.72% | 312.1 | 321.1 | 2.90% | A0 B1 C1 Y1 |
| clken_x1 | B to Y | A&!C | fall | A1 B0 C0 Y1 | 40 | 122.2 | 124.8 | 2.13% | 188.9 | 192.2 | 1.71% | A1 B0 C0 Y1 |
| clken_x1 | B to Y | A&!C | rise | A1 B1 C0 Y0 | 40 | 261.3 | 265.0 | 1.42% | 402.5 | 406.6 | 1.01% | A1 B1 C0 Y0 |
| clken_x1 | C to Y | !A&B | rise | A0 B1 C0 Y0 | 40 | 261.3 | 261.3 | 0.00% | 396.0 | 396.0 | 0.00% | A0 B1 C0 Y0 |
| clken_x1 | C to Y | !A&B | fall | A0 B1 C1 Y1 | 40 | 209.9 | 211.4 | 0.74% | 319.0 | 321.3 | 0.71% | A0 B1 C1 Y1 |
| clken_x1 | C to Y | A&!B | fall | A1 B0 C0 Y1 | 40 | 126.9 | 129.5 | 2.07% | 197.1 | 200.4 | 1.65% | A1 B0 C0 Y1 |
| clken_x1 | C to Y | A&!B | rise | A1 B0 C1 Y0 | 40 | 264.1 | 271.0 | 2.61% | 407.1 | 415.9 | 2.17% | A1 B0 C1 Y0 > B1 B0 |

<!-- end of walk spreads -->

Four side states spread by more than 3% at the search point, and each stands as a row of signoff/pending. In
clken_x1, node m
between the Ab and nd pull-down transistors floats with A = B = C = 1, and node k, the drains of the six B and C
fingers, floats with A = B = C = 0. In xnr2_x1, the PMOS stack node p floats with A = B = 1. In c2r_x1, the
pull-down stack nodes are charged from n through NMOS while reset is held, to 0.76 to 1.33 V at typ by how long
it was held and which input moved last. The fixes were tried at schematic level, with the search decks above run
on copies of the CDL (a probe of 2026-12-20, not kept and not run by CI). clken_x1 with its pull-down redrawn as
(A + nd).(Ab + B + C) and u held by an NMOS on A in parallel with the Ab PMOS spreads by at most 2.97% at both
corners, but no Metal1 plan of it was found in six rows within 21 sites. xnr2_x1 with a PMOS from p to VDD on nd
spreads by at most 2.27%, but the extra gate column takes it to 11 sites, past sg13g2_xnor2_1's area. A PMOS
holding c2r_x1's f at VDD in reset raised its spread to 5.70%.

The two walks of the fourth review into clken_x1's A to Y rise with B = C = 1 (150 ps, 10 fF, typ) are kept in
tests/cases/char/review_walks.toml, and pytest simulates both on the committed netlist. They take 136.4 and
154.5 ps. The Liberty of commit dfa6593 gave 146.5 ps there, 5.2% below the slower walk, and the test fails on
it. The Liberty of this characteriser gives 151.0 ps, within 3% of the slower walk, so the test passes.

## 4. Figures

The figures of each cell are defined in the following table.

| figure | Liberty | definition |
|---|---|---|
| delay | cell_rise, cell_fall | input at 50% to output at 50%, per grid point |
| slew | rise_transition, fall_transition | output from 20% to 80% (rise) or 80% to 20% (fall) |
| internal energy | rise_power, fall_power of internal_power, per arc | supply energy over the step, less the leakage of the state after it over the step, less VDD x the charge that the load took through its 0 V source where the supply charged it (a rising output); the greatest over the arc's side states |
| pin capacitance | capacitance, rise_capacitance, fall_capacitance | the input source's charge over the supply, at 96.6 ps and 23.4 fF, the greatest over the steps that move the pin in that direction; capacitance is the greater edge |
| leakage | leakage_power by state, cell_leakage_power | power drawn from the supply and from every input's source (gate leakage of the inputs held high) at the operating point of each input state and stored value; the cell's figure is the mean of its states |
| area | area | build/gds/CELL.json, the layout's boundary |

An input change that leaves the output still (B falling at c2a_x1, or an input of a C-element moving into a hold
state) is given no internal power of its own. An entry may be negative where a falling output returns charge to
the supply. The kit's tables split a cycle's energy between the edges in another way (sg13g2_xnor2_1 puts 7.9 fJ
on a rising edge whose supply energy less CV^2 is 2.8 fJ in ngspice, design review P5-4), so only rise plus fall
per output cycle is compared with the kit, in doc/delay.md. signoff's arcs check measures energy the same way,
from the supplies less leakage and the load's CV^2 where they charge it.

Each step's time is the input ramp plus 1 ns and 50 ns for each pF of load, and 1.4 times that settling time at
a corner whose supply is below the typical one. The output must lie within 2% of its rail at the end of every
step, and at its start where the step moves it. An output outside that band, a measure that finds no crossing,
a pin charge of the wrong sign, a missing or garbled figure or any ngspice error line stops the run with the
cell, session, point and step; nothing is ever written as a zero. The largest time step is 4 ps and 0.25 ps for each fF of load.

Each Liberty cell records the sha256 of the extracted netlist it came from (`ichor_netlist_sha256`), and a test
fails when the committed Liberty no longer matches build/extracted/.

## 5. Running

`make lib` extracts every cell and characterises it at both corners into build/lib/. The runs are cached in
build/char/cache/, keyed by the sha256 of each deck (which holds the extracted netlist inline) and of the kit's
model files, so a later `make lib` runs only the sessions whose netlist, deck or models changed. `make lib
CELL=c2r_x1` extracts and characterises one cell and takes the others from the cache, and fails if one of them
has no cached run. `make lib-update` copies build/lib/*.lib to the committed lib/ and rewrites the specify block
of each cell's Verilog from the typical Liberty (`python -m ichor.char.specify`, at 96.6 ps and 23.4 fF), whose
block says it is generated and by what. It also writes doc/delay.md, the delays beside the kit's cells
(`python -m benches.kit_compare`).

Sessions run on as many workers as the process may use (its CPU affinity, so `taskset` counts), each ngspice run
with one thread and in a folder of its own (build/char/run/CELL/CORNER/SESSION). CI runs `make lib` whole on
every landing, and signoff's rebuilt check holds the committed lib/*.lib to build/lib/*.lib within 1% or 0.5 ps.
A Liberty writer that swaps the rise and fall tables is planted by the fault liberty_rise_fall_swap and must
fail that check.

## 6. Agreement with signoff

signoff's arcs check simulates the extracted netlists again with its own decks and compares them with the
committed Liberty, choosing its own grid points. In the sign-off run of `.ci/run` on a clean clone of commit
5776ffc (2026-12-20, 8 cores, the library's 8 x 7 grid), its 173 items passed, with the agreement given in the
following table.

| figure | items | agreement with signoff's ngspice |
|---|---|---|
| delay | 58 | within 2.74% of the slowest side state (clken_x1 at slow_1p08V_125C, A to Y rising with B = C = 1, 18.6 ps and 12 fF, 187.6 against 182.6 ps) |
| slew | 58 | within 2.2% (c2a_x1 at typ_1p20V_25C, A to Q falling, 460 ps and 1 fF, 36.91 against 33.87 to 36.11 ps over its side states) |
| pin capacitance | 20 | Liberty 0.98 to 1.08 x the greatest charge over swing that signoff finds over its side states (xnr2_x1's A at slow_1p08V_125C highest, 5.064 against 4.618 to 4.702 fF) |
| leakage by state | 29 | equal to the figure shown (four digits) |
| rise plus fall energy | 8 | 1.00 to 1.04 x |

Each table starts from the state of its slowest walk, while signoff starts from its own choice of side state,
so a spread kept in the Liberty shows as the table lying above signoff's figure. The largest such case is the
delay above, where clken_x1's walks spread by about 8% at the search point (part:walks:clken_x1:a_rise_bc). On
the kit's grid, at
commit e1b3db6, the same check found delays within 0.95% and slews within 2.4% at the points it chose then.
The same run's faults check did not run liberty_rise_fall_swap, whose patch no longer applied to the new
Liberty writer. The patch was brought to the writer at commit 03360ff, and the runs of section 2 of doc/ci.md
took it through the rebuilt check again.

A first version ran the steps of a session one after another in a single transient, so each edge started from
the state that the previous edge left in the stacks' inner nodes. clken_x1's A to Y rise at slow_1p08V_125C
(18.6 ps, 39 fF) then came out 613.6 ps against signoff's 640.4 ps, 4.2% apart. The walk search of section 3
replaced that by the slowest of all such histories.

## 7. Run time

`make lib` ran whole, with an empty cache, at each change of the characteriser, on this project's 8-core
machine. The characteriser's own summary line of each run is given in the following table, where core-minutes
are the sessions' run times added up.

| run | grid | sessions | transients | core-minutes | wall time |
|---|---|---|---|---|---|
| commit 0f0fb54, 8 workers (`make lib`, 2026-12-20) | kit's 7 x 7 | 52 (36 tables, 16 leakage) | 3154 | 8.93 | 76.9 s |
| commit e1b3db6, 8 workers (`.ci/run` on a clean clone) | kit's 7 x 7 | 116 (64 walk searches, 36 tables, 16 leakage) | 4912 | 20.47 | 165.8 s |
| commit 5776ffc, 8 workers (`.ci/run` on a clean clone) | own 8 x 7 | 116 | 5360 | 17.37 | 143.8 s |
| commit 5776ffc, 8 workers (`python -m ichor.char --work` an empty folder, 2026-12-20) | own 8 x 7 | 116 | 5360 (1758 in walk searches) | 22.99 (12.12 in walk searches) | 195.4 s |

The last two runs made the same Liberty, and their core-minutes differ by a third with the machine's load. The
walk searches run at 96.6 ps and 23.4 fF, so they are the same 1758 transients on both grids. The tables grew
from 3154 to 3602 transients, but the largest loads and slews, whose transients were the longest, left the
grid. In the last run a walk transient took 0.41 core-seconds and a table transient 0.18.

The means of section 7.8 of the architecture were weighed against these figures. Every load of one slew in one
transient was tried on xnr2_x1 (A rising with B = 1 at typ_1p20V_25C, one copy of the cell for each load, a
probe of 2026-12-20 not kept). At the largest time step of the smallest load, which the table's accuracy needs,
the seven loads took 2.2 s of ngspice against 0.6 to 1.0 s as seven transients. At the step of the largest load
they took about as long as the seven, but the delay at 18.6 ps and 5 fF moved by 2.6%. That mean cuts the count
of transients by seven but not the core-minutes, so it was not built. Each side state's walks are already
searched once and their state reused across its table (section 3), and points are added only where the grid
benchmark needs them (section 8). A walk's changes spaced at half the step's settling time made five of six
clken_x1 search decks (three side states at both corners) 15% to 27% faster and one 3% slower (a probe of
2026-12-20, not kept), but moved their delays by up to 0.95% and the spread of A to Y rising with B = C = 1 from 8.30% to 8.67% at typ_1p20V_25C,
because the floating nodes are still moving then, so the spacing was kept.

The projection for the twelve cells at both corners is given in the following table, at the rates of the last
run. The row cells are one-input cells with one session each, dlh_x1 has four measured output edges and dfrq_x1
three, and their constraint tables are 3 x 3 with ten bisection steps a point (setup and hold of both data
edges for both, recovery and removal for dfrq_x1, and three pulse widths).

| part | transients | core-minutes |
|---|---|---|
| walk searches of the drawn cells (measured) | 1758 | 12.1 |
| walk searches of the row cells, dlh_x1 and dfrq_x1 | about 610 | about 4.2 |
| tables of the drawn cells (measured) | 3602 | 10.9 |
| tables of the row cells, dlh_x1 and dfrq_x1 | about 1460 | about 5.3 |
| constraint searches of dlh_x1 and dfrq_x1 | about 1880 | about 7.8 |
| all twelve cells | about 9300 | about 40 (30 at the rates of the `.ci/run`) |

The bound is 30 core-minutes and 6,000 transients (ICHOR architecture, section 13). The projection misses both,
and stands as a row of signoff/pending (part:budget:char_transients). The walk searches are the largest part.

## 8. Index grid

The kit's 7 x 7 template left one box over 1 to 23.4 fF and 96.6 to 174 ps, where most FIFO nets lie, and
clken_x1's A to Y fall (B = C = 1) was 9.5% optimistic at its centre while the box's corners agreed with ngspice
within 0.1% (design review P5-2). The library therefore keeps its own index, given in the following table. The
kit's 96.6 ps and 1, 23.4 and 64.8 fF stay on it, because doc/delay.md reads the kit's tables there, and
ichor/char/run.py stops when either grid loses one of them.

| index | values | beside the kit's TIMING_DELAY_7x7ds1 |
|---|---|---|
| input slew (ns) | 0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.46, 0.6408, 1.263 | 0.05 and 0.46 added, 2.5074 left out |
| load (pF) | 0.001, 0.005, 0.012, 0.0234, 0.039, 0.0648, 0.108 | 0.005 and 0.012 added, 0.18 and 0.3 left out |

The output's max_capacitance is the last load and the library's default_max_transition the last slew. An x1
output at 108 fF and the slowest input reaches 1.12 ns at typ_1p20V_25C and 1.69 ns at slow_1p08V_125C
(clken_x1 B to Y rising), so such a net is a max-transition violation in timing analysis rather than an
extrapolation past the table. The FIFOs' nets lie far inside the grid (about 2 to 18 fF, slews up to about
0.35 ns on a Click clock at the slow corner, design review R5-5).

The grid benchmark (`build/venv/bin/python -m benches.grid_bench`, not run by CI) compares the Liberty with
ngspice at the centre of every box up to 64.8 fF and 640.8 ps, for every arc edge of the drawn cells at both
corners. At each centre it runs every side state of the arc edge on the extracted netlist, each after its own
slowest walk from make lib's search (build/char/walks.json) at the centre's slew and load, takes the slowest
side state's delay and slew, and compares them with the Liberty's bilinear interpolation. The target is 3% at
every centre, and a centre past it is a row of signoff/pending. Points were added where the benchmark found
boxes over 3%, in the following steps (each a `make lib` and a benchmark run of 2026-12-20 on the working tree,
8 workers).

| grid | centres | worst error | where |
|---|---|---|---|
| kit's 7 x 7 (lib/ of commit dbe01af) | 768 | -10.98% delay | 1 to 23.4 fF, every slew box; no other box over 3% |
| 5 and 12 fF added, 2.5074 ns, 180 and 300 fF left out (6 x 7) | 1280 | +6.77% slew | 18.6 to 96.6 ps, 1 to 12 fF (clken_x1 A to Y falling) |
| 50 ps added (7 x 7) | 1600 | -3.09% slew | 329.4 to 640.8 ps, 1 to 5 fF (clken_x1 A to Y falling) |
| 460 ps added (8 x 7) | 1920 | -2.99% slew | none over 3% |

The run of the committed Liberty is given below, per cell and corner (the error is the Liberty over ngspice, less
one, so a negative error is optimistic).

<!-- grid benchmark: generated by python -m benches.grid_bench; do not edit -->

The run: `build/venv/bin/python -m benches.grid_bench` at commit 5776ffc (2026-12-20, make lib of the same commit), 1920 transients on 8 workers in 70 s, against these Liberty files:

- lib/ichor7t_typ_1p20V_25C.lib, sha256 7f62d37df153e9c0
- lib/ichor7t_slow_1p08V_125C.lib, sha256 f3944ee68860136c

Each cell and corner over every arc edge's box centres (error is Liberty over ngspice, less one; a negative error is optimistic):

| cell | corner | centres | worst delay error | median delay error | delay over 3% | worst slew error | median slew error | slew over 3% |
|---|---|---|---|---|---|---|---|---|
| c2r_x1 | typ_1p20V_25C | 180 | -1.29% | 0.30% | 0 | +2.38% | 0.22% | 0 |
| c2a_x1 | typ_1p20V_25C | 90 | -1.41% | 0.41% | 0 | +1.51% | 0.21% | 0 |
| xnr2_x1 | typ_1p20V_25C | 240 | -2.00% | 0.36% | 0 | +1.76% | 0.24% | 0 |
| clken_x1 | typ_1p20V_25C | 360 | -2.73% | 0.32% | 0 | -2.99% | 0.12% | 0 |
| c2r_x1 | slow_1p08V_125C | 180 | -0.64% | 0.21% | 0 | -2.84% | 0.21% | 0 |
| c2a_x1 | slow_1p08V_125C | 90 | -1.27% | 0.29% | 0 | +2.26% | 0.16% | 0 |
| xnr2_x1 | slow_1p08V_125C | 240 | -1.81% | 0.20% | 0 | +1.74% | 0.14% | 0 |
| clken_x1 | slow_1p08V_125C | 360 | -2.56% | 0.22% | 0 | -2.90% | 0.08% | 0 |

No centre is over 3%.

<!-- end of grid benchmark -->

tests/test_grid.py runs the same comparison at two points, each within 3%: clken_x1 A to Y falling with
B = C = 1 at typ_1p20V_25C, 150 ps and 10 fF, where the kit's box was 9.5% optimistic, and A to Y rising with
B = C = 1 at slow_1p08V_125C, 350 ps and 15 fF, a Click clock net's slew and load. Run once on the Liberty of
commit dfa6593, both points fail (-9.44% and -4.39%), and on the committed Liberty they read -1.76% and -0.15%.

## 9. Energy tables

At the fourth review xnr2_x1's A rise_power (when B) held 1.76 fJ at 174 ps and 300 fF between neighbours of
about 4.0 fJ (design review P5-3). That point was simulated again alone on the kit's grid, from the same start
state, and gave 1.763 fJ. The supply's charge is summed by ngspice over its time points, while the load's charge
was taken as Cload x the output's swing. At the default reltol of 1e-3 the two differ by about 2 fC at 300 fF,
or half a percent of the 432 fJ that the load draws, which is half of that edge's internal energy. With reltol
1e-4 or 1e-5, a 4 ps largest step, or chgtol 1e-16, the point gave 4.07 to 4.09 fJ. With the load's charge
measured through a 0 V source by the same integral as the supply's, the point gave 4.25 fJ at the default
reltol, because most of the error is common to both integrals. A reltol of 1e-4 was not kept, because a grid
benchmark deck (c2r_x1 at slow_1p08V_125C) then stopped with "Timestep too small" at a transient's end time,
which reltol 1e-3 and 2e-4 both ran through. The characteriser therefore keeps ngspice's default tolerances and
takes the load's charge through the 0 V source, and the 180 and 300 fF points, where the rest of the error lies,
left the grid (section 8).

c2r_x1's RESET_B fall_power stepped by about 1.2 fJ between neighbouring points. That arc edge has three side
states (A B = 11, 10 and 01 holding 1), and the table took the energy of whichever was slowest at each point, so
it switched where their delays crossed. Each point now takes the greatest energy of the arc edge's side states,
which is continuous over the grid.

A test of every rise_power and fall_power table of lib/ (tests/test_surface.py, with ichor/char/surface.py)
compares each entry with the line through its two neighbours along the slew index and along the load index (the
next two inward at an edge). An entry that strays from both lines by more than 0.5 fJ plus 0.1% of its load's
CV^2 fails. The committed tables stray by at most 0.86 of that band (c2a_x1 A falling at typ_1p20V_25C, 18.6 ps
and 108 fF, 0.56 fJ). The planted table tests/cases/char/power_outlier.lib, xnr2_x1's table of commit dfa6593,
fails at 174 ps and 300 fF (2.2 fJ against a band of 0.93 fJ). A whole row or column off its neighbours is a
bend of the surface, not a lone point, and this test does not look for it.
