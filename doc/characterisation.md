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
The tables are 7 x 7 on the kit's own index values of its TIMING_DELAY_7x7ds1 template, read from the kit
Liberty of the same corner (input slews 18.6 ps to 2.507 ns, loads 1 fF to 300 fF). The load is an ideal
capacitor on the output.

## 2. Sessions and arcs

A cell's arcs are measured in sessions, one ngspice run over every point of the grid. A session starts from an
input vector and walks through a few input steps (ichor/char/cells.py). Every step is a transient of its own,
which starts at the operating point of the state before it (the output guessed at its level there, so that a
C-element's hold state is the intended one) and moves one input. A step that moves the output gives that
point's delay, output slew and supply energy, and every step gives its input's charge. A step that leaves the
output where it was is simulated at one point only, for its input's charge. Points are swept with `alterparam`
and `reset`, so ngspice starts once a session.

Each Liberty arc is keyed by its related pin and its `when`. Where an output edge can be reached from more than
one side state that the `when` allows, each such state has its own session and the arc takes, at each point,
the slowest of them, with that state's slew and energy. The arcs of the drawn cells are listed in the following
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

## 3. Figures

The figures of each cell are defined in the following table.

| figure | Liberty | definition |
|---|---|---|
| delay | cell_rise, cell_fall | input at 50% to output at 50%, per grid point |
| slew | rise_transition, fall_transition | output from 20% to 80% (rise) or 80% to 20% (fall) |
| internal energy | rise_power, fall_power of internal_power, per arc | supply energy over the step, less the leakage of the state after it over the step, less Cload x VDD x the output's own rise where the supply charged the load |
| pin capacitance | capacitance, rise_capacitance, fall_capacitance | the input source's charge over the supply, at 96.6 ps and 23.4 fF, the greatest over the steps that move the pin in that direction; capacitance is the greater edge |
| leakage | leakage_power by state, cell_leakage_power | power drawn from the supply and from every input's source (gate leakage of the inputs held high) at the operating point of each input state and stored value; the cell's figure is the mean of its states |
| area | area | build/gds/CELL.json, the layout's boundary |

An input change that leaves the output still (B falling at c2a_x1, or an input of a C-element moving into a hold
state) is given no internal power of its own.

Each step's time is the input ramp plus 1 ns and 50 ns for each pF of load, and 1.4 times that settling time at
a corner whose supply is below the typical one. The output must lie within 2% of its rail at the end of every
step, and at its start where the step moves it. An output outside that band, a measure that finds no crossing,
a pin charge of the wrong sign, a missing or garbled figure or any ngspice error line stops the run with the
cell, session, point and step; nothing is ever written as a zero. The largest time step is 4 ps and 0.25 ps for each fF of load.

Each Liberty cell records the sha256 of the extracted netlist it came from (`ichor_netlist_sha256`), and a test
fails when the committed Liberty no longer matches build/extracted/.

## 4. Running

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

## 5. Agreement with signoff

signoff's arcs check simulates the extracted netlists again with its own decks and compares them with the
committed Liberty. In the sign-off run of `.ci/run` on a clean clone of commit 8d9a7ed (2026-12-20, 8 cores), its
173 items passed, with the agreement given in the following table.

| figure | items | agreement with signoff's ngspice |
|---|---|---|
| delay | 58 | within 0.75% or 1.2 ps (c2r_x1, B to Q falling, 161.8 against 160.6 ps) |
| slew | 58 | within 0.77% (xnr2_x1 at slow_1p08V_125C, B to Y rising into 300 fF, 2073 against 2089 ps) |
| pin capacitance | 20 | Liberty 1.00 to 1.09 x the greatest charge over swing that signoff finds over its side states (xnr2_x1's A highest, 6.15 against 5.44 to 5.62 fF) |
| leakage by state | 21 | equal to the figure shown (four digits) |
| rise plus fall energy | 8 | 0.98 to 1.01 x |

The same run's rebuilt check found no entry of build/lib/*.lib apart from lib/*.lib, and its faults check caught
liberty_rise_fall_swap through rebuilt (84 entries differ at slow_1p08V_125C alone).

A first version ran the steps of a session one after another in a single transient, so each edge started from
the state that the previous edge left in the stacks' inner nodes. clken_x1's A to Y rise at slow_1p08V_125C
(18.6 ps, 39 fF) then came out 613.6 ps against signoff's 640.4 ps, 4.2% apart. Each step now starts from its
own operating point, and the largest difference is the one in the table above.

xnr2_x1, c2a_x1 and clken_x1 were redrawn after that run (Cells, section 9), so the figures of this section are those of the cells of commit 8d9a7ed.

## 6. Run time

`make lib` ran whole, with an empty cache, in `.ci/run` on clean clones of commit 8d9a7ed on 2026-12-20, once
on the machine's 8 cores and once under `taskset -c 0,1`. The characteriser's own summary line of each run is
given in the following table, where core-minutes are the sessions' run times added up.

| run | sessions | transients | core-minutes | wall time |
|---|---|---|---|---|
| 8 cores, 8 workers | 52 (36 tables, 16 leakage) | 3154 | 10.21 | 85.7 s |
| `taskset -c 0,1`, 2 workers | 52 | 3154 | 9.98 | 299.4 s |

The bound for the whole library of 12 cells at both corners is 30 core-minutes and 6,000 transients (ICHOR
architecture, section 13). The four logic cells drawn so far take 34% of the time and 53% of the transients,
because every measured edge is a transient of its own (98 for a session with both edges). The six cells still to
come add dlh_x1 and dfrq_x1 with their setup, hold, recovery, removal and pulse-width searches, which at this rate
would pass 6,000 transients; that projection is a row of signoff/pending (part:budget:char_transients), to be
met or revised with those cells.
