# ICHOR cells drawn so far

Widths and areas are the figures of the sign-off runs named under "Run"; a row height is 2.94 um and a site
0.48 um (docs/template.md).

| cell | function | transistors | width (sites) | width (um) | area (um2) | kit cell beside it |
|---|---|---|---|---|---|---|
| c2a_x1 | asymmetric C-element: Q+ = A.(B + Q) | 10 | 8 | 3.84 | 11.29 | none; the kit composition sg13g2_inv_1 + sg13g2_o21ai_1 is 5.44 + 9.07 = 14.52 um2 |
| c2r_x1 | Muller C-element, active-low reset: Q+ = A.B + Q.(A+B), Q = 0 while RESET_B = 0 | 14 | 11 | 5.28 | 15.52 | none; the kit has no C-element |
| tap | NWell tie to VDD, substrate tie to VSS | 0 | 2 | 0.96 | 2.82 | none: the kit's cells carry their ties |
| fill1 | one site of rails, NWell and pSD | 0 | 1 | 0.48 | 1.41 | sg13g2_fill_1, 1.81 um2 (goal: at most 1.81) |

## Run

`signoff run signoff/ichor.toml` in `.ci/run` on a clean clone of commit 657cab3, 2026-12-19 (SIGNOFF OPEN;
drc, lvs, lef, abutment, original, pex, logic, rebuilt, spec and faults passed for c2r_x1, c2a_x1, tap and
fill1; docs/ci.md), figures `c2r_x1.area_um2=15.523`, `c2a_x1.area_um2=11.29`, `tap.area_um2=2.8224`,
`fill1.area_um2=1.4112`. The widths in sites are those of build/gds/CELL.json written by `python3 -m ichor.build`
in the same run.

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
NMOS contacts on rows N1 and N2, PMOS contacts on P1 and P2 (ICHOR template, docs/template.md). Pins on
Metal1: A on row H, B and Q on row L, RESET_B on row H; each pin has access vias on a Metal2 track of its own
(build/gds/c2r_x1.json lists every access point). The column order was found with tools/plan_cell.py.

The PMOS is 0.69 um wide because rows L and H sit between the NMOS and PMOS Activ (T1 in docs/review.md);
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
PMOS contacts on P1 and P2 (ICHOR template, docs/template.md). The two output fingers stand on both sides of one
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
docs/hold.md.
