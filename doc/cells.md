# ICHOR cells drawn so far

Widths and areas are the figures of the sign-off runs named under "Run"; a row height is 2.94 um and a site
0.48 um (doc/template.md).

| cell | function | transistors | width (sites) | width (um) | area (um2) | kit cell beside it |
|---|---|---|---|---|---|---|
| c2a_x1 | asymmetric C-element: Q+ = A.(B + Q) | 10 | 8 | 3.84 | 11.29 | none; the kit composition sg13g2_inv_1 + sg13g2_o21ai_1 is 5.44 + 9.07 = 14.52 um2 |
| c2r_x1 | Muller C-element, active-low reset: Q+ = A.B + Q.(A+B), Q = 0 while RESET_B = 0 | 14 | 11 | 5.28 | 15.52 | none; the kit has no C-element |
| xnr2_x1 | two-input XNOR: Y = !(A ^ B) | 10 | 9 | 4.32 | 12.70 | sg13g2_xnor2_1, 14.52 um2 (goal: at most 14.51) |
| clken_x1 | the Click enable: Y = !A.B.C + A.!B.!C, one complex gate | 16 | 13 | 6.24 | 18.35 | none; the kit composition sg13g2_nand2b_1 + sg13g2_nand3b_1 + sg13g2_o21ai_1 is 9.07 + 12.70 + 9.07 = 30.84 um2 |
| tap | NWell tie to VDD, substrate tie to VSS | 0 | 2 | 0.96 | 2.82 | none: the kit's cells carry their ties |
| fill1 | one site of rails, NWell and pSD | 0 | 1 | 0.48 | 1.41 | sg13g2_fill_1, 1.81 um2 (goal: at most 1.81) |

## Run

`signoff run signoff/ichor.toml` in `.ci/run` on a clean clone of commit 8772bd8, 2026-12-20 (SIGNOFF OPEN;
drc, lvs, lef, abutment, original, pex, logic, rebuilt, spec and faults passed for c2r_x1, c2a_x1, xnr2_x1,
clken_x1, tap and fill1; doc/ci.md), figures `c2r_x1.area_um2=15.523`, `c2a_x1.area_um2=11.29`,
`xnr2_x1.area_um2=12.701`, `clken_x1.area_um2=18.346`, `tap.area_um2=2.8224`, `fill1.area_um2=1.4112`; the goal
xnr2_x1.area_um2 (at most 14.51) passed. The widths in sites are those of build/gds/CELL.json written by
`python3 -m ichor.build` in the same run.

## c2r_x1

A static C-element: the state node n is the output of an inverting majority gate of A, B and Q,
n = NOT(A.B + (A+B).Q), and Q = NOT n. The pull-down through the Q-gated NMOS and the (A+B) pair, and its PMOS
mirror, are the keeper: they hold n while A and B differ, with no ratioed fight when the inputs agree.
RESET_B = 0 pulls n up through a PMOS and cuts the pull-down foot, so Q = 0.

| device | W (um) | L (um) |
|---|---|---|
| 7 x sg13_lv_nmos (A.B stack, (A+B).Q stack, reset foot, output) | 0.74 | 0.13 |
| 7 x sg13_lv_pmos (mirror stacks, reset pull-up, output) | 0.69 | 0.13 |

Layout: one row of 16 columns with one diffusion break; gates are contacted on rows L and H (tracks 3 and 4),
NMOS contacts on rows N1 and N2, PMOS contacts on P1 and P2 (ICHOR template, doc/template.md). Pins on
Metal1: A on row H, B and Q on row L, RESET_B on row H; each pin has access vias on a Metal2 track of its own
(build/gds/c2r_x1.json lists every access point). The column order was found with tools/plan_cell.py.

The PMOS is 0.69 um wide because rows L and H sit between the NMOS and PMOS Activ (T1 in doc/review.md);
the rising output is therefore slower than a kit inv_1 output stage would give. Delay, energy and leakage come
with the Liberty (signoff/pending, part:view:liberty:c2r_x1).

## c2a_x1

An asymmetric C-element: the state node n is the output of an AND-OR-invert gate, n = NOT(A.(B + Q)), and
Q = NOT n. A = 0 pulls n up through one PMOS and clears Q; A = B = 1 pulls n down through A and B and sets Q;
B alone moves Q only upward. The Q-gated NMOS and PMOS are the keeper: they hold n while A = 1 and B = 0, with
no ratioed fight.

| device | W (um) | L (um) |
|---|---|---|
| 5 x sg13_lv_nmos (A foot, the B and Q pair above it, two output fingers) | 0.74 | 0.13 |
| 5 x sg13_lv_pmos (A pull-up, the Q and B stack with Q at VDD, two output fingers) | 0.69 | 0.13 |

Layout: one row of 11 columns with no diffusion break, NMOS VSS -N1- Q -N2- VSS -A- x -B- n -Q- x and PMOS
VDD -N1- Q -N2- VDD -A- n -B- xp -Q- VDD; gates are contacted on rows L and H, NMOS contacts on rows N1 and N2,
PMOS contacts on P1 and P2 (ICHOR template, doc/template.md). The two output fingers stand on both sides of one
Q column, and n crosses over it on row P2. Pins on Metal1: A and B on row H, Q on row L and its column; A and B
have one access point each, on Metal2 tracks of their own, and Q has five on four tracks (build/gds/c2a_x1.json
lists them). The column order and the Metal1 rows were found with tools/plan_cell.py
(`python3 tools/plan_cell.py c2a_x1`); A and B were widened by one column each, as one gate contact alone is
under M1.d, and 0.02 um of space was put before column 7 so that A's access via keeps M1.b from B. The cell is
8 sites wide: 11 columns at the closest pitch would fit 7 sites with at most one pair of neighbouring columns a
lane (Cnt.a + M1.b) apart, and this plan has five, four where n crosses the Q column.

Each PMOS is 0.69 um wide for the same reason as c2r_x1's; the output stage has two fingers, 1.38 um of PMOS
and 1.48 um of NMOS in all (the kit's sg13g2_inv_1 has 1.12 and 0.74), as the template asks of an output stage on
rows L and H (ICHOR architecture, section 3.5). Delay, energy and leakage come with the Liberty
(signoff/pending, part:view:liberty:c2a_x1). The hold bench's figures, beside the kit's sg13g2_dlhq_1, are in
doc/hold.md.

## xnr2_x1

The Mousetrap enable gate, in the kit xnor2's topology: nd = NOT(A.B), and the output stage
Y = NOT(nd.(A + B)), pulled down by nd in series with A || B and pulled up by nd or by B and A in series.

| device | W (um) | L (um) |
|---|---|---|
| 5 x sg13_lv_nmos (the NAND's A, B stack; the output stage's A || B pair and its nd device) | 0.74 | 0.13 |
| 5 x sg13_lv_pmos (the NAND's A || B pair; the output stage's B, A series pair and its nd device) | 1.01 | 0.13 |

Layout: one row of 12 columns with one diffusion break, NMOS Y -N- m -OA- VSS -OB- m | nd -NB- n2 -NA- VSS and
PMOS VDD -N- Y -OA- p -OB- VDD | VDD -NB- nd -NA- VDD. Every gate is contacted on row L (track 3), which leaves
the PMOS room to start at 1.63 um, NW.c above the NWell edge: 1.01 um, the row's widest (ichor/build.py's rule;
tests/test_build.py builds a 1.01 um PMOS under a gate on row L and refuses it under one on row H). Row H lies
over the PMOS Activ then and carries wires only. The output stage's rising edge through the series PMOS is why
the PMOS is that wide: the kit's xnor2_1 has 1.12 um there. Pins on Metal1: A on rows L and H, B on row L, Y on
row N2 and its column, widened along row H by one column; A has access vias on three Metal2 tracks, B and Y on two
(build/gds/xnr2_x1.json). The column order and the Metal1 rows are the narrowest plan of tools/plan_cell.py
(`python3 tools/plan_cell.py xnr2_x1`). The cell is 9 sites, 12.70 um2, 0.875 x the kit cell's 14.52 um2.
Delay beside sg13g2_xnor2_1 comes with the Liberty (signoff/pending, part:view:liberty:xnr2_x1).

## clken_x1

The Click enable gate: Y = 1 exactly when B and C agree and A differs from them. One cell of 16 transistors:
Ab = NOT A, nd = NOT(B.C), and the output stage Y = NOT(A.(B + C) + Ab.nd), pulled down by A in series with
B || C and by Ab in series with nd, and pulled up through A || (B, C in series) and then Ab || nd.

| device | W (um) | L (um) |
|---|---|---|
| 8 x sg13_lv_nmos (the inverter, the NAND's B, C stack, the output stage's A, B, C and Ab, nd devices) | 0.74 | 0.13 |
| 8 x sg13_lv_pmos (the inverter, the NAND's B || C pair, the output stage's A, B, C, Ab and nd devices) | 0.69 | 0.13 |

Layout: one row of 18 columns with one diffusion break, NMOS Ab -IA- VSS | k -A- Y -Ab- m -N- VSS -B- k -C- VSS
-NB- g -NC- nd and PMOS Ab -IA- VDD | VDD -A- u -Ab- Y -N- u -B- h -C- VDD -NB- nd -NC- VDD; gates are contacted
on rows L and H, so the PMOS is 0.69 um. Pins on Metal1: A and B on row L, C on row H, Y on rows N2 to P1 over
columns 5 to 7;
every pin has access vias on two Metal2 tracks or more (build/gds/clken_x1.json). The plan is tools/plan_cell.py's
(`python3 tools/plan_cell.py clken_x1`, its negotiated router; some minutes), with 0.15 and 0.05 um of space
before columns 7 and 8 for Y's second track. The planner found no plan for the 14-transistor two-stage form
s = NOT(A + B.C), Y = NOT(A.(B + C) + s), in six Metal1 rows (`python3 tools/plan_cell.py clken_c3`), and none for
this form with every gate on row L (a 1.01 um PMOS). The cell is 13 sites, 18.35 um2, 0.595 x the kit
composition's 30.84 um2. A rising output runs through up to three series PMOS (A, or B and C, then Ab or nd):
its delay beside the composition comes with the Liberty (signoff/pending, part:view:liberty:clken_x1).

## The function bench's glitch report

benches/function.py walks xnr2_x1 through every transition of its four input vectors (12 steps, 4 with both
inputs changing at once) and clken_x1 through every transition of its eight (56 steps, 32 with several inputs at
once), each input a straight 100 ps ramp, 5 fF on Y. A glitch is a pair of crossings of half the supply beyond
what the step's change of output needs; on a single input change it fails the bench. Run:
`build/venv/bin/python -m benches.function` on a clean clone of commit 8772bd8, 2026-12-20 (function bench: PASS,
4 cells x 2 corners, 258 steps):

| cell | corner | glitches | farthest a held output strays from its rail |
|---|---|---|---|
| xnr2_x1 | typ_1p20V_25C | 0 | 20% of the supply, at AB 00 -> 11 |
| xnr2_x1 | slow_1p08V_125C | 0 | 20%, at AB 00 -> 11 |
| clken_x1 | typ_1p20V_25C | 0 | 14%, at ABC 011 -> 100 |
| clken_x1 | slow_1p08V_125C | 0 | 15%, at ABC 011 -> 100 |

The C-elements, walked through single-input changes only, give none, and their held outputs stray 1% at most.
The bench's count is held to a planted cell whose one glitch, and the step it falls in, follow from its circuit
as its CDL's header works out (tests/cases/function/glitch2, tests/test_function_bench.py).
