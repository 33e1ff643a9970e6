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

Each step's time is the input ramp plus 1 ns and 50 ns for each pF of load, and 1.4 times that settling time at
a corner whose supply is below the typical one. The output must lie within 2% of its rail at the end of every
step. A later crossing, a measure that finds no crossing, a pin charge of the wrong sign, a missing or garbled
figure or any ngspice error line stops the run with the cell, session, point and step; nothing is ever written as
a zero. The largest time step is 4 ps and 0.25 ps for each fF of load.

Each Liberty cell records the sha256 of the extracted netlist it came from (`ichor_netlist_sha256`), and a test
fails when the committed Liberty no longer matches build/extracted/.

## 4. Running

`make lib` extracts every cell and characterises it at both corners into build/lib/. The runs are cached in
build/char/cache/, keyed by the sha256 of each deck (which holds the extracted netlist inline) and of the kit's
model files, so a later `make lib` runs only the sessions whose netlist, deck or models changed. `make lib
CELL=c2r_x1` extracts and characterises one cell and takes the others from the cache, and fails if one of them
has no cached run. `make lib-update` copies build/lib/*.lib to the committed lib/ and rewrites the specify block
of each cell's Verilog from the typical Liberty (`python -m ichor.char.specify`, at 96.6 ps and 23.4 fF); that
block says it is generated and by what.

Sessions run on as many workers as the process may use (its CPU affinity, so `taskset` counts), each ngspice run
with one thread and in a folder of its own (build/char/run/CELL/CORNER/SESSION). CI runs `make lib` whole on
every landing, and signoff's rebuilt check holds the committed lib/*.lib to build/lib/*.lib within 1% or 0.5 ps.
A Liberty writer that swaps the rise and fall tables is planted by the fault liberty_rise_fall_swap and must
fail that check.

## 5. Agreement with signoff

BENCH_AGREEMENT

## 6. Run time

BENCH_TIME
