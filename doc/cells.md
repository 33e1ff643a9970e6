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
| clken_x1 | Click enable, Y = !A.B.C + A.!B.!C, one complex gate | 16 | 13 | 6.24 | 18.35 | none, the kit composition sg13g2_nand2b_1 + sg13g2_nand3b_1 + sg13g2_o21ai_1 is 9.07 + 12.70 + 9.07 = 30.84 um2 |
| tap | NWell tie to VDD, substrate tie to VSS | 0 | 2 | 0.96 | 2.82 | none, the kit's cells carry their ties |
| fill1 | one site of rails, NWell and pSD | 0 | 1 | 0.48 | 1.41 | sg13g2_fill_1, 1.81 um2 (goal at most 1.81) |

The widths and areas are those of `signoff run signoff/ichor.toml` in `.ci/run` on a clean clone of commit
8772bd8, 2026-12-20 (SIGNOFF OPEN, with drc, lvs, lef, abutment, original, pex, logic, rebuilt, spec and faults
passed for every cell here; doc/ci.md). Its figures were `c2r_x1.area_um2=15.523`, `clken_x1.area_um2=18.346`,
`tap.area_um2=2.8224` and `fill1.area_um2=1.4112`. The widths in sites are those of build/gds/CELL.json from
`python3 -m ichor.build` in the same run. xnr2_x1 and c2a_x1 were redrawn since (sections 3 and 4). Their rows
are those of `signoff run signoff/ichor.toml --only drc,lvs,lef,abutment,original,pex,logic` with rebuilt and
goals on commit 7f47e57 (xnr2_x1) and with spec on commit fd6ad7b (c2a_x1), every check run passed for both,
with `xnr2_x1.area_um2=14.112` (the goal xnr2_x1.area_um2 passed) and `c2a_x1.area_um2=14.112`.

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

## 5. clken_x1

clken_x1 is the Click enable gate. Y = 1 exactly when B and C agree and A differs from them. It is one cell of
24 transistors, Ab = NOT A, nd = NOT(B.C), and the output stage Y = NOT(A.(B + C) + Ab.nd). The output is pulled
down by A in series with B || C and by Ab in series with nd, and pulled up through A || (B, C in series) and then
Ab || nd. B and C each have three fingers in the output stage, in the pull-down and the pull-up alike.

The devices are listed in the following table.

| device | W (um) | L (um) |
|---|---|---|
| 14 x sg13_lv_nmos (the inverter, the NAND's B, C stack, the output stage's A, Ab and nd devices and three B and three C fingers) | 0.74 | 0.13 |
| 7 x sg13_lv_pmos (the output stage's A and nd devices, B fingers 1 and 2, C fingers 1 to 3) | 1.01 | 0.13 |
| 5 x sg13_lv_pmos (the inverter, the NAND's B || C pair, the output stage's Ab device and B finger 3) | 0.69 | 0.13 |

The layout is one row of 26 columns with one diffusion break, NMOS Ab -IA- VSS | k -A- Y -Ab- m -N- VSS -B1- k -B2-
VSS -B3- k -C1- VSS -C2- k -C3- VSS -NB- g -NC- nd and PMOS Ab -IA- VDD | VDD -A- u -Ab- Y -N- u -B1- h -B2- u -B3-
h -C1- VDD -C2- h -C3- VDD -NB- nd -NC- VDD. The three fingers of B are joined in poly by a strip midway between
rows L and H and carry one gate contact, on row H at B3, and so do those of C, on row L at C3 (JOIN, section 7).
A, N, IA and NC are contacted on row L, Ab and NB on row H. A PMOS whose gate is contacted on row L, or that has
no contact of its own, is 1.01 um wide, and one contacted on row H is 0.69 um (WP_GATES, section 7). The 1.01 um
Activ reaches Act.c past its gate, so a 0.69 um gate beyond it that has a pad on row H keeps Gat.d from that
step. Columns 14, 16 and 22 carry 0.005 um of space for it. A is pinned on row L over columns 1 to 4, B on row H,
C on row L, and Y on rows N1 to P1 over columns 5 to 7 (build/gds/clken_x1.json lists every access point; A has
one). The columns and Metal1 rows are those of `python3 tools/plan_cell.py clken_x1`, with A's wire on row L
carried on to its own gate. The cell is 17 sites, 23.99 um2, 0.778 x the kit composition's 30.84 um2.

The rising output runs through A and nd, or through the B fingers, the C fingers and Ab, so every device of the
pull-up paths is wide or fingered. The earlier form, 16 transistors with every PMOS 0.69 um in 13 sites, rose
1.44 to 1.78 x slower than the kit composition at 23.4 and 64.8 fF. The alternatives tried on the way and the
delay before and after are in section 8.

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

The bench was run as `build/venv/bin/python -m benches.function` on a clean clone of commit 8772bd8, 2026-12-20
(function bench: PASS, 4 cells x 2 corners, 258 steps). xnr2_x1 walked 12 steps, 4 with both inputs changing at
once, and clken_x1 walked 56, 32 with several inputs at once. xnr2_x1's rows are those of its second B finger,
from the same command on commit 7f47e57 (function bench: PASS, 4 cells x 2 corners, 258 steps), which gave the
other cells' rows unchanged. The glitch report is given in the following table.

| cell | corner | glitches | farthest a held output strays from its rail |
|---|---|---|---|
| xnr2_x1 | typ_1p20V_25C | 0 | 14% of the supply, at AB 00 -> 11 |
| xnr2_x1 | slow_1p08V_125C | 0 | 14%, at AB 00 -> 11 |
| clken_x1 | typ_1p20V_25C | 0 | 14%, at ABC 011 -> 100 |
| clken_x1 | slow_1p08V_125C | 0 | 15%, at ABC 011 -> 100 |

The C-elements, walked through single-input changes only, give no glitch, and their held outputs stray 1% at
most. The bench's count is held to a planted cell whose one glitch, and the step it falls in, follow from its
circuit as a comment in its CDL works it out (tests/cases/function/cells/glitch2, tests/test_function_bench.py).
