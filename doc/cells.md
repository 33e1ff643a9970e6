# ICHOR cells

## 1. Library

The ichor7t cells stand in rows 2.94 um high on a 0.48 um site (doc/template.md), with the VSS and VDD rails on
Metal1 at the row edges and every pin on Metal1. Transistors are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um
and 1.2 V. Logic cells carry no well ties, because the tap cell does.

The cells drawn so far are listed in the following table.

| cell | function | transistors | width (sites) | width (um) | area (um2) | kit cell beside it |
|---|---|---|---|---|---|---|
| c2r_x1 | Muller C-element with active-low reset, Q+ = A.B + Q.(A+B), Q = 0 while RESET_B = 0 | 14 | 11 | 5.28 | 15.52 | none, the kit has no C-element |
| c2a_x1 | asymmetric C-element, Q+ = A.(B + Q) | 12 | 10 | 4.80 | 14.11 | none, the kit composition sg13g2_inv_1 + sg13g2_o21ai_1 is 5.44 + 9.07 = 14.52 um2 |
| xnr2_x1 | two-input XNOR, Y = !(A ^ B) | 12 | 10 | 4.80 | 14.11 | sg13g2_xnor2_1, 14.52 um2 (goal at most 14.51) |
| clken_x1 | Click enable, Y = !A.B.C + A.!B.!C, one complex gate | 24 | 17 | 8.16 | 23.99 | none, the kit composition sg13g2_nand2b_1 + sg13g2_nand3b_1 + sg13g2_o21ai_1 is 9.07 + 12.70 + 9.07 = 30.84 um2 |
| tap | NWell tie to VDD, substrate tie to VSS | 0 | 2 | 0.96 | 2.82 | none, the kit's cells carry their ties |
| fill1 | one site of rails, NWell and pSD | 0 | 1 | 0.48 | 1.41 | sg13g2_fill_1, 1.81 um2 (goal at most 1.81) |

The widths and areas are those of `signoff run signoff/ichor.toml` in `.ci/run` on a clean clone of commit
8772bd8, 2026-12-20 (SIGNOFF OPEN, with drc, lvs, lef, abutment, original, pex, logic, rebuilt, spec and faults
passed for every cell here; doc/ci.md). Its figures were `c2r_x1.area_um2=15.523`, `tap.area_um2=2.8224` and
`fill1.area_um2=1.4112`. The widths in sites are those of build/gds/CELL.json from `python3 -m ichor.build` in
the same run. xnr2_x1, c2a_x1 and clken_x1 were redrawn since (sections 3 to 5 and 9). Their rows are those of
`signoff run signoff/ichor.toml --only drc,lvs,lef,abutment,original,pex,logic`, with rebuilt and goals on commit
7f47e57 (xnr2_x1), with spec on commit fd6ad7b (c2a_x1) and alone on commit 609e075 (clken_x1). Every check run
passed for each, with `xnr2_x1.area_um2=14.112` (the goal xnr2_x1.area_um2 passed), `c2a_x1.area_um2=14.112` and
`clken_x1.area_um2=23.99`.

## 2. c2r_x1

c2r_x1 is a static C-element. The state node n is the output of an inverting majority gate of A, B and Q,
n = NOT(A.B + (A+B).Q), and Q = NOT n. The pull-down through the Q-gated NMOS and the (A+B) pair, with its PMOS
mirror, is the keeper. It holds n while A and B differ, with no ratioed fight when the inputs agree.
RESET_B = 0 pulls n up through a PMOS and cuts the pull-down foot F, so Q = 0.

The devices are listed in the following table.

| device | W (um) | L (um) |
|---|---|---|
| 7 x sg13_lv_nmos (A.B stack, (A+B).Q stack, reset foot, output) | 0.74 | 0.13 |
| 7 x sg13_lv_pmos (mirror stacks, reset pull-up, output) | 0.69 | 0.13 |

The layout is one row of 16 columns with one diffusion break, NMOS n -A2- y -B2- n -B1- x -A1- F | y -Q1- F -R-
VSS -N- Q and PMOS VDD -A2- yp -B2- VDD -B1- xp -A1- n | yp -Q1- n -R- VDD -N- Q. Gates are contacted on rows L
and H (tracks 3 and 4), NMOS contacts sit on rows N1 and N2 and PMOS contacts on P1 and P2. A and RESET_B are
pinned on row H, B and Q on row L, and each pin has access vias on a Metal2 track of its own (build/gds/c2r_x1.json
lists every access point). RESET_B's pin is widened along row H and column 14 is moved right by 0.06 um, so that
it reaches two Metal2 tracks. The column order and the Metal1 rows were found with tools/plan_cell.py.

The PMOS is 0.69 um wide because rows L and H sit between the NMOS and PMOS Activ (design review table, T1), so
the rising output is slower than a kit inv_1 output stage would give. Its delay, energy and leakage are in the
Liberty (doc/characterisation.md), and its delay beside its kit composition in doc/delay.md.

While RESET_B is held low with A = B = 1, the pull-down nodes F, x and y charge from n through NMOS only, to a
level that depends on how long reset was held and on the coupling of the last input change. Reset release then
takes 279.4 to 293.0 ps at typ_1p20V_25C (96.6 ps, 23.4 fF) by the walk into that state, a spread of 4.86%
(4.90% at slow_1p08V_125C). The Liberty holds the slowest walk and writes the fastest beside it
(Characterisation, section 3).

## 3. c2a_x1

c2a_x1 is an asymmetric C-element. The state node n is the output of an AND-OR-invert gate, n = NOT(A.(B + Q)),
and Q = NOT n. A = 0 pulls n up through the A-gated PMOS and clears Q, A = B = 1 pulls n down through A and B and
sets Q, and B alone moves Q only upward. The Q-gated NMOS and PMOS are the keeper, which holds n while A = 1 and
B = 0 with no ratioed fight. A is drawn on two gate columns, so its NMOS and its PMOS are two fingers each.

The devices are listed in the following table.

| device | W (um) | L (um) |
|---|---|---|
| 6 x sg13_lv_nmos (A foot on two fingers, the B and Q pair above it, two output fingers) | 0.74 | 0.13 |
| 6 x sg13_lv_pmos (A pull-up on two fingers, the Q and B stack with Q at VDD, two output fingers) | 1.01 | 0.13 |

The layout is one row of 14 columns with one diffusion break, NMOS VSS -N1- Q -N2- VSS -A1- x -A2- VSS | n -B- x
-Q- n and PMOS VDD -N1- Q -N2- VDD -A1- n -A2- VDD | n -B- xp -Q- VDD. Every gate is contacted on row L, as in
xnr2_x1, so every PMOS is 1.01 um wide. The two output fingers stand on both sides of one Q column. Q's wire on
row H passes between N2's gate contact and row P1, so n reaches that gate under the Q column on row N1 and the rest
of n over it on row P2. A is pinned on row L over both its columns, B on row L and widened by one column (9),
because one gate contact alone is under M1.d, and Q on row H from column 2 to 12 and on its column. A and B have
access points on two Metal2 tracks each, and Q six on six tracks (build/gds/c2a_x1.json). The plan is the
narrowest of `python3 tools/plan_cell.py c2a_x1` that keeps A at the foot of the NMOS stack and Q at VDD in the
PMOS stack, as the schematic has them. The narrowest of all puts A next to n and is 10 sites as well. The cell is
10 sites, 14.11 um2, 0.972 x the kit composition's 14.52 um2. 14 columns at the closest pitch would fit 9 sites
with at most four pairs of neighbouring columns a lane (Cnt.a + M1.b) apart, and this plan has six such pairs,
four where n passes the Q column.

A falling output starts at A falling, which raises n through the A pull-up into the gates of the output fingers.
With one 0.69 um A device that edge was 1.316 x its kit composition at 1 fF and typ_1p20V_25C, on the
composition's exercised paths (doc/delay.md, section 5, on lib/ of commit 855ed60). With the two 1.01 um fingers
it is 0.991 x there and 0.975 x at slow_1p08V_125C, and no c2a_x1 ratio of doc/delay.md is above 0.991 (the
Liberty of `make lib CELL=c2a_x1` on this layout). The output stage has two fingers, 2.02 um of PMOS and 1.48 um
of NMOS in all, where the kit's sg13g2_inv_1 has 1.12 and 0.74. Its delay, energy and leakage are in the Liberty
(doc/characterisation.md), its delay beside its kit composition in doc/delay.md, and the hold bench's figures
beside the kit's sg13g2_dlhq_1 in doc/hold.md.

## 4. xnr2_x1

xnr2_x1 is the Mousetrap enable gate, in the kit xnor2's topology. nd = NOT(A.B), and the output stage
Y = NOT(nd.(A + B)) is pulled down by nd in series with A || B and pulled up by nd or by A and B in series. B has
two fingers in the output stage, in parallel on both sides.

The devices are listed in the following table.

| device | W (um) | L (um) |
|---|---|---|
| 6 x sg13_lv_nmos (the NAND's A, B stack, the output stage's A and two B fingers in parallel and its nd device) | 0.74 | 0.13 |
| 6 x sg13_lv_pmos (the NAND's A || B pair, the output stage's A in series with two B fingers in parallel, and its nd device) | 1.01 | 0.13 |

The layout is one row of 14 columns with one diffusion break, NMOS Y -N- m -OB- VSS -OB2- m | m -OA- VSS -NA- n2
-NB- nd and PMOS VDD -N- Y -OB- p -OB2- Y | p -OA- VDD -NA- nd -NB- VDD. Every gate is contacted on row L (track
3), which lets the PMOS start at 1.63 um, NW.c above the NWell edge, and be 1.01 um wide, the row's widest. Row H
then lies over the PMOS Activ and carries wires only, nd over columns 2 to 13. tests/test_build.py builds a
1.01 um PMOS under a gate on row L and refuses it under one on row H. The output stage's rising edge runs through
the series PMOS, A next to VDD and B next to Y. With one finger each, 1.01 um against the kit cell's 1.12 um, the
rise took up to 1.084 x the kit cell's delay (slow_1p08V_125C, 64.8 fF, the Liberty of commit 855ed60), and the
second B finger brings it within 1.05 x. A is pinned on row L over columns 8 to 10, B on row L over columns 3 to 7
and on row N2, and Y on column 0 and row P1. A has one access via (x = 3.60 um on row L), B three on three Metal2
tracks and Y five on three tracks (build/gds/xnr2_x1.json). The plan is the narrowest of `python3
tools/plan_cell.py xnr2_x1` (its negotiated router, about a minute), and the planner's greedy router found none
for this form. Its columns take 4.74 um with the sides, 0.06 um under 10 sites, which leaves no room to space A's
pin for a second track. The cell is 10 sites, 14.11 um2, 0.972 x the kit cell's 14.52 um2.

The second finger raises B's input capacitance to 8.31 fF at typ_1p20V_25C, against 5.11 fF for the kit cell's B
(A is 5.13 against 5.66 fF), and the leakage to 215.8 pW against the kit cell's 194.8 pW (the Liberty of commit
7f47e57). Its delay beside sg13g2_xnor2_1, from the Liberty, is in doc/delay.md. It is within 1.05 x at every
point of both corners, and the highest ratio is 1.014 x, falling at 1 fF at slow_1p08V_125C.

Node p between the series PMOS floats with A = B = 1, so B falling with A = 1 takes 188.7 to 195.6 ps at
typ_1p20V_25C (96.6 ps, 23.4 fF) by the walk into that state, a spread of 3.67% (4.58% at slow_1p08V_125C). The
Liberty holds the slowest walk and writes the fastest beside it (Characterisation, section 3). A PMOS from p to
VDD on nd would hold p, but its gate column takes the cell to 11 sites, above the kit cell's area.

## 5. clken_x1

clken_x1 is the Click enable gate. Y = 1 exactly when B and C agree and A differs from them. It is one cell of
24 transistors, Ab = NOT A, nd = NOT(B.C), and the output stage Y = NOT(A.(B + C) + Ab.nd). The output is pulled
down by A in series with B || C and by Ab in series with nd, and pulled up through A || (B, C in series) and then
Ab || nd. B and C each have three fingers in the output stage, in the pull-down and the pull-up alike.

The devices are listed in the following table.

| device | W (um) | L (um) |
|---|---|---|
| 12 x sg13_lv_nmos (the inverter, the NAND's B, C stack, the output stage's A, Ab and nd devices and three B and three C fingers) | 0.74 | 0.13 |
| 7 x sg13_lv_pmos (the output stage's A and nd devices, B fingers 1 and 2, C fingers 1 to 3) | 1.01 | 0.13 |
| 5 x sg13_lv_pmos (the inverter, the NAND's B || C pair, the output stage's Ab device and B finger 3) | 0.69 | 0.13 |

The layout is one row of 26 columns with one diffusion break, NMOS Ab -IA- VSS | k -A- Y -Ab- m -N- VSS -B1- k -B2-
VSS -B3- k -C1- VSS -C2- k -C3- VSS -NB- g -NC- nd and PMOS Ab -IA- VDD | VDD -A- u -Ab- Y -N- u -B1- h -B2- u -B3-
h -C1- VDD -C2- h -C3- VDD -NB- nd -NC- VDD. The three fingers of B are joined in poly by a strip midway between
rows L and H and carry one gate contact, on row H at B3, and so do those of C, on row L at C3 (JOIN, section 7).
A, N, IA and NC are contacted on row L, Ab and NB on row H. The output stage's PMOS is 1.01 um wide where its
gate is contacted on row L or has no contact of its own (A, nd, B1, B2 and the C fingers) and 0.69 um where it is
contacted on row H (Ab, B3), and the inverter and the NAND keep 0.69 um (WP_GATES, section 7). The 1.01 um
Activ reaches Act.c past its gate, so a 0.69 um gate beyond it that has a pad on row H keeps Gat.d from that
step. Columns 14, 16 and 22 carry 0.005 um of space for it. A is pinned on row L over columns 1 to 4, B on row H,
C on row L, and Y on rows N1 to P1 over columns 5 to 7 (build/gds/clken_x1.json lists every access point; A has
one). The columns and Metal1 rows are those of `python3 tools/plan_cell.py clken_x1`, with A's wire on row L
carried on to its own gate. The cell is 17 sites, 23.99 um2, 0.778 x the kit composition's 30.84 um2.

The rising output runs through A and nd, or through the B fingers, the C fingers and Ab, and every device of the
pull-up paths but Ab is 1.01 um wide or in three fingers. The earlier form, 16 transistors with every PMOS
0.69 um in 13 sites, rose 1.44 to 1.78 x slower than the kit composition at 23.4 and 64.8 fF. The alternatives
tried on the way and the delay before and after are in section 9.

Two inner nodes float in states that start a rising edge, so A to Y rising depends on the input history. Node m
floats with A = B = C = 1 (a spread of 8.30% over the walks into that state at typ_1p20V_25C, 96.6 ps and 23.4 fF)
and node k with A = B = C = 0 (22.08%). The Liberty holds the slowest walk and writes the fastest beside it
(Characterisation, section 3). A pull-down of (A + nd).(Ab + B + C), which removes m and ties k whenever A = 0,
with an NMOS on A beside the Ab PMOS that holds u, brings every spread at that point to 2.97% or less on the
schematic. Its
devices need Metal1 runs of u and Y from the NMOS to the PMOS rows that block each other, and no plan of it was
found in the six rows within 21 sites (signoff/pending, part:walks:clken_x1).

## 6. tap and fill1

tap is the template's tie cell, 2 sites wide. Its NWell tie (N+ Activ) lies under the VDD rail and its substrate
tie (P+ Activ in pSD) above the VSS rail, and the pSD band has a hole around the NWell tie. OpenROAD's tapcell
places it in every row and as the end cap. fill1 is one site of rails, NWell and the pSD band.

## 7. Layout sources

Every cell's layout is built from its source, cells/CELL/CELL.py, by `python3 -m ichor.build`, which writes
build/gds/CELL.gds and build/gds/CELL.json (width, pins and access points). A source is plain Python that sets the
names of the following table.

| name | meaning |
|---|---|
| WN, WP | NMOS and PMOS width of the cell's transistors (um) |
| COLUMNS | the columns from left to right: a diffusion column "NNET/PNET" (the nets on the NMOS and PMOS Activ, "-" for none), a gate column "NAME:NET" (transistor column NAME, gate net NET), or "\|" for a diffusion break |
| METAL1 | the Metal1 of each row, P2 P1 H L N2 N1, one token a column: a net, or "." for none |
| WP_GATES | {gate column: um} PMOS width of those gate columns, WP for the others; a diffusion column takes the narrower of its gate neighbours |
| JOIN | groups of gate columns of one net, "B1 B2 B3", joined in poly by a strip midway between rows L and H; one of them needs a gate contact |
| FRAME | Frame parameters (sites, psd, ties) of the template's own cells, tap and fill1 |
| SPACE | {column: um} of space added before a column, for a pin's access via |

A diffusion column gets a contact on each of its contact rows where its own net stands (VSS on N1 and VDD on P2
also get a strap to the rail). A gate column gets its gate contact on row L where its net stands there, else on
row H, and its Metal1 on H over a gate contacted on L is a wire over the poly. A gate contacted on L leaves the
PMOS room to be the row's widest (1.01 um, NW.c above the NWell edge), and one on H leaves 0.69 um. Equal
neighbouring tokens are joined by Metal1 along a row and up a column. Port names come from the .SUBCKT line of
cells/CELL/CELL.cdl. A source that breaks a rule that the PCells or the builder know stops with the rule's name,
and nothing is written.

The LEF abstract (`python3 -m ichor.lef`) takes SIZE from the cell's PR boundary, SITE ichor7t and SYMMETRY X Y.
Each port's PIN holds the Metal1 connected to its label (VDD and VSS from the rail labels), with its direction
from the .PININFO line of the cell's CDL, and every other Metal1 is OBS. Port order follows the .SUBCKT line.

## 8. Function bench

benches/function.py runs each drawn cell's CDL at both corners of the specification through a walk of its
Verilog model's input vectors, and compares the output after each step with the model's. The C-elements walk
every single-input change from every reachable state, so every hold state is met. A combinational cell walks
every transition between its input vectors, one input or several changing at once. Each input is a straight
100 ps ramp, with 5 fF on the output. An output must end each step within 10% of the rail the model gives, the
share that signoff's logic check uses. A glitch is a pair of crossings of half the supply beyond what the step's
change of output needs. A glitch where a single input changed fails the bench, and one where several changed at
once is counted and reported.

The bench was run as `build/venv/bin/python -m benches.function` on commit 66a16fb, 2026-12-20 (function bench:
PASS, 4 cells x 2 corners, 258 steps), with xnr2_x1, c2a_x1 and clken_x1 as redrawn in the delay repair (section 9).
xnr2_x1 walked 12 steps, 4 with both inputs changing at once, and clken_x1 walked 56, 32 with several inputs at
once. The glitch report is given in the following table.

| cell | corner | glitches | farthest a held output strays from its rail |
|---|---|---|---|
| xnr2_x1 | typ_1p20V_25C | 0 | 14% of the supply, at AB 00 -> 11 |
| xnr2_x1 | slow_1p08V_125C | 0 | 14%, at AB 00 -> 11 |
| clken_x1 | typ_1p20V_25C | 0 | 28%, at ABC 011 -> 100 |
| clken_x1 | slow_1p08V_125C | 0 | 31%, at ABC 011 -> 100 |

clken_x1's held output strays about twice as far as before its fingers (14% and 15% on commit 8772bd8), at
the step where all three inputs change at once. The C-elements, walked through single-input changes only, give
no glitch, and their held outputs stray 1% at most. The bench's count is held to a planted cell whose one glitch, and the step it falls in, follow from its
circuit as a comment in its CDL works it out (tests/cases/function/cells/glitch2, tests/test_function_bench.py).

## 9. Delay repair

Each drawn cell with a kit neighbour or composition is held to 1.05 x its delay on both edges at the kit's
points and both corners (Delay against the kit). The sizing alternatives of each cell were first compared as
schematics by benches/sizing.py, with estimated junction areas and no wiring (Sizing alternatives, which lists
every alternative with its ratios). Extracted figures ran 1.12 to 1.27 times the schematic ones at 1 fF, so an
alternative was drawn only where its schematic ratios left that much room. The alternatives and the form drawn
are summarised in the following table, with the schematic ratios of Sizing alternatives.

| cell | alternatives compared | drawn | reason |
|---|---|---|---|
| xnr2_x1 | x1 (B doubled in the output stage), x2 (A doubled) | x3, B in two fingers with A at VDD | x1 rose 0.81 x at 64.8 fF, and the planner's only 10-site plan puts A at VDD (x3 rose 0.86 x) |
| c2a_x1 | a1 (every PMOS 1.01 um), a2 (A doubled), a3 (both), a5 (A tripled) | a3 | the exercised-path fall at 1 fF was 0.82 x for a3 and 0.88 x for a2, which extraction would have brought to about 1.05 |
| clken_x1 | v1 to v9 (fingers at 0.69 um), v3 and v10 (1.01 um output PMOS), v11, v15 and v16, o1 to o3 (a 20-transistor form with a NOR) | B and C in three poly-joined fingers, mixed PMOS widths | v1, v4 and v7 (fingers at 0.69 um, up to twelve gate columns) rose 0.99 x at 64.8 fF slow; v5 (fifteen) was not drawn, since a partial search of its column orders found no plan; the forms with every output gate on row L found no plan |
| c2r_x1 | r1 to r8 (reset, stack and output fingers, 1.01 um PMOS), r9 and r10 (reset in two columns, with and without the 1.01 um PMOS that a routed plan allows) | none yet | r7 (reset and A.B stack in two fingers) met every point by 0.91 x, but no plan of it was routed in this repair; r9, whose columns routed in the planner, still fell 1.00 x at 23.4 and 64.8 fF slow and rose 0.94 x at 1 fF slow on the exercised paths, which extraction (1.17 to 1.23 x at 1 fF) would carry past the target |

The clken_x1 forms with every output gate contacted on row L, which their 1.01 um PMOS needs, were put through
the planner's negotiated router in several hundred column orders (with and without finger joins), and none
routed in six Metal1 rows. The drawn form keeps three gate contacts on row H and joins the fingers of B and C in
poly, so that each group needs one contact, and the PMOS of every gate contacted on row L or joined without a
contact of its own is 1.01 um wide.

The delays before and after are read from the committed Liberty through benches/kit_compare.py: before from
doc/delay.md of commit 855ed60 (the Liberty of `make lib` on that commit), after from doc/delay.md of this
commit. They are given in the following table, each delay the greatest over the output's arcs, the ratio over
the kit neighbour or the composition's slowest path.

| cell | corner | edge | load (fF) | before (ps) | ratio before | after (ps) | ratio after |
|---|---|---|---|---|---|---|---|
| c2r_x1 | typ_1p20V_25C | rise | 1 | 179.2 | 1.052 | 179.2 | 1.052 |
| c2r_x1 | typ_1p20V_25C | rise | 23.4 | 293.7 | 0.969 | 293.7 | 0.969 |
| c2r_x1 | typ_1p20V_25C | rise | 64.8 | 479.7 | 0.886 | 479.7 | 0.886 |
| c2r_x1 | typ_1p20V_25C | fall | 1 | 161.8 | 0.980 | 161.8 | 0.980 |
| c2r_x1 | typ_1p20V_25C | fall | 23.4 | 229.8 | 1.001 | 229.8 | 1.001 |
| c2r_x1 | typ_1p20V_25C | fall | 64.8 | 324.8 | 1.006 | 324.8 | 1.006 |
| c2a_x1 | typ_1p20V_25C | rise | 1 | 117.3 | 0.978 | 114.0 | 0.950 |
| c2a_x1 | typ_1p20V_25C | rise | 23.4 | 174.3 | 0.914 | 155.1 | 0.814 |
| c2a_x1 | typ_1p20V_25C | rise | 64.8 | 268.3 | 0.877 | 220.2 | 0.720 |
| c2a_x1 | typ_1p20V_25C | fall | 1 | 121.8 | 0.800 | 91.7 | 0.602 |
| c2a_x1 | typ_1p20V_25C | fall | 23.4 | 159.9 | 0.728 | 122.6 | 0.558 |
| c2a_x1 | typ_1p20V_25C | fall | 64.8 | 209.4 | 0.668 | 169.3 | 0.540 |
| xnr2_x1 | typ_1p20V_25C | rise | 1 | 103.0 | 0.991 | 101.0 | 0.972 |
| xnr2_x1 | typ_1p20V_25C | rise | 23.4 | 227.5 | 1.041 | 199.0 | 0.911 |
| xnr2_x1 | typ_1p20V_25C | rise | 64.8 | 491.1 | 1.073 | 402.9 | 0.880 |
| xnr2_x1 | typ_1p20V_25C | fall | 1 | 106.6 | 0.999 | 103.7 | 0.972 |
| xnr2_x1 | typ_1p20V_25C | fall | 23.4 | 199.5 | 0.979 | 194.4 | 0.955 |
| xnr2_x1 | typ_1p20V_25C | fall | 64.8 | 366.4 | 0.979 | 360.5 | 0.964 |
| clken_x1 | typ_1p20V_25C | rise | 1 | 153.9 | 0.909 | 117.3 | 0.693 |
| clken_x1 | typ_1p20V_25C | rise | 23.4 | 474.0 | 1.443 | 270.3 | 0.823 |
| clken_x1 | typ_1p20V_25C | rise | 64.8 | 1055.7 | 1.721 | 551.4 | 0.899 |
| clken_x1 | typ_1p20V_25C | fall | 1 | 112.7 | 0.831 | 120.7 | 0.890 |
| clken_x1 | typ_1p20V_25C | fall | 23.4 | 206.4 | 0.891 | 212.6 | 0.918 |
| clken_x1 | typ_1p20V_25C | fall | 64.8 | 374.4 | 0.931 | 379.9 | 0.945 |
| c2r_x1 | slow_1p08V_125C | rise | 1 | 276.7 | 1.120 | 276.7 | 1.120 |
| c2r_x1 | slow_1p08V_125C | rise | 23.4 | 456.6 | 1.007 | 456.6 | 1.007 |
| c2r_x1 | slow_1p08V_125C | rise | 64.8 | 747.6 | 0.903 | 747.6 | 0.903 |
| c2r_x1 | slow_1p08V_125C | fall | 1 | 246.2 | 1.034 | 246.2 | 1.034 |
| c2r_x1 | slow_1p08V_125C | fall | 23.4 | 356.7 | 1.052 | 356.7 | 1.052 |
| c2r_x1 | slow_1p08V_125C | fall | 64.8 | 514.1 | 1.045 | 514.1 | 1.045 |
| c2a_x1 | slow_1p08V_125C | rise | 1 | 171.7 | 0.970 | 167.2 | 0.945 |
| c2a_x1 | slow_1p08V_125C | rise | 23.4 | 261.0 | 0.916 | 232.4 | 0.816 |
| c2a_x1 | slow_1p08V_125C | rise | 64.8 | 408.1 | 0.879 | 334.9 | 0.721 |
| c2a_x1 | slow_1p08V_125C | fall | 1 | 170.7 | 0.777 | 125.8 | 0.573 |
| c2a_x1 | slow_1p08V_125C | fall | 23.4 | 231.8 | 0.714 | 175.8 | 0.542 |
| c2a_x1 | slow_1p08V_125C | fall | 64.8 | 312.8 | 0.655 | 253.7 | 0.531 |
| xnr2_x1 | slow_1p08V_125C | rise | 1 | 150.7 | 1.005 | 146.9 | 0.979 |
| xnr2_x1 | slow_1p08V_125C | rise | 23.4 | 343.7 | 1.062 | 296.0 | 0.915 |
| xnr2_x1 | slow_1p08V_125C | rise | 64.8 | 758.8 | 1.084 | 617.4 | 0.882 |
| xnr2_x1 | slow_1p08V_125C | fall | 1 | 150.7 | 1.025 | 149.1 | 1.014 |
| xnr2_x1 | slow_1p08V_125C | fall | 23.4 | 303.6 | 0.991 | 298.4 | 0.974 |
| xnr2_x1 | slow_1p08V_125C | fall | 64.8 | 581.5 | 0.989 | 575.0 | 0.978 |
| clken_x1 | slow_1p08V_125C | rise | 1 | 229.9 | 0.929 | 173.1 | 0.700 |
| clken_x1 | slow_1p08V_125C | rise | 23.4 | 736.4 | 1.499 | 414.1 | 0.843 |
| clken_x1 | slow_1p08V_125C | rise | 64.8 | 1656.6 | 1.781 | 856.3 | 0.920 |
| clken_x1 | slow_1p08V_125C | fall | 1 | 158.3 | 0.799 | 170.3 | 0.859 |
| clken_x1 | slow_1p08V_125C | fall | 23.4 | 312.7 | 0.874 | 321.3 | 0.898 |
| clken_x1 | slow_1p08V_125C | fall | 64.8 | 592.3 | 0.921 | 601.2 | 0.935 |

The C-elements are also set beside the paths of their composition that the closed loop exercises (Delay against
the kit, section 5), as given in the following table.

| cell | corner | edge | load (fF) | kit, exercised (ps) | before (ps) | ratio before | after (ps) | ratio after |
|---|---|---|---|---|---|---|---|---|
| c2r_x1 | typ_1p20V_25C | rise | 1 | 165.3 | 179.2 | 1.084 | 179.2 | 1.084 |
| c2r_x1 | typ_1p20V_25C | rise | 23.4 | 299.8 | 293.7 | 0.980 | 293.7 | 0.980 |
| c2r_x1 | typ_1p20V_25C | rise | 64.8 | 538.2 | 479.7 | 0.891 | 479.7 | 0.891 |
| c2r_x1 | typ_1p20V_25C | fall | 1 | 142.4 | 161.8 | 1.136 | 161.8 | 1.136 |
| c2r_x1 | typ_1p20V_25C | fall | 23.4 | 202.7 | 229.8 | 1.133 | 229.8 | 1.133 |
| c2r_x1 | typ_1p20V_25C | fall | 64.8 | 295.8 | 324.8 | 1.098 | 324.8 | 1.098 |
| c2a_x1 | typ_1p20V_25C | rise | 1 | 120.0 | 117.3 | 0.978 | 114.0 | 0.950 |
| c2a_x1 | typ_1p20V_25C | rise | 23.4 | 190.7 | 174.3 | 0.914 | 155.1 | 0.814 |
| c2a_x1 | typ_1p20V_25C | rise | 64.8 | 305.8 | 268.3 | 0.877 | 220.2 | 0.720 |
| c2a_x1 | typ_1p20V_25C | fall | 1 | 92.6 | 121.8 | 1.316 | 91.7 | 0.991 |
| c2a_x1 | typ_1p20V_25C | fall | 23.4 | 151.3 | 159.9 | 1.057 | 122.6 | 0.810 |
| c2a_x1 | typ_1p20V_25C | fall | 64.8 | 243.8 | 209.4 | 0.859 | 169.3 | 0.695 |
| c2r_x1 | slow_1p08V_125C | rise | 1 | 244.3 | 276.7 | 1.133 | 276.7 | 1.133 |
| c2r_x1 | slow_1p08V_125C | rise | 23.4 | 453.3 | 456.6 | 1.007 | 456.6 | 1.007 |
| c2r_x1 | slow_1p08V_125C | rise | 64.8 | 828.4 | 747.6 | 0.903 | 747.6 | 0.903 |
| c2r_x1 | slow_1p08V_125C | fall | 1 | 204.4 | 246.2 | 1.204 | 246.2 | 1.204 |
| c2r_x1 | slow_1p08V_125C | fall | 23.4 | 299.1 | 356.7 | 1.193 | 356.7 | 1.193 |
| c2r_x1 | slow_1p08V_125C | fall | 64.8 | 451.9 | 514.1 | 1.138 | 514.1 | 1.138 |
| c2a_x1 | slow_1p08V_125C | rise | 1 | 176.9 | 171.7 | 0.970 | 167.2 | 0.945 |
| c2a_x1 | slow_1p08V_125C | rise | 23.4 | 284.9 | 261.0 | 0.916 | 232.4 | 0.816 |
| c2a_x1 | slow_1p08V_125C | rise | 64.8 | 464.2 | 408.1 | 0.879 | 334.9 | 0.721 |
| c2a_x1 | slow_1p08V_125C | fall | 1 | 129.0 | 170.7 | 1.323 | 125.8 | 0.975 |
| c2a_x1 | slow_1p08V_125C | fall | 23.4 | 222.2 | 231.8 | 1.043 | 175.8 | 0.791 |
| c2a_x1 | slow_1p08V_125C | fall | 64.8 | 374.8 | 312.8 | 0.835 | 253.7 | 0.677 |

c2r_x1's misses stand in signoff/pending (part:delay:c2r_x1) with their figures.
