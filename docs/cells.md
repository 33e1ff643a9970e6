# ICHOR cells drawn so far

Widths and areas are the figures of the sign-off run named under "Run"; a row height is 2.94 um and a site
0.48 um (docs/template.md).

| cell | function | transistors | width (sites) | width (um) | area (um2) | kit cell beside it |
|---|---|---|---|---|---|---|
| c2r_x1 | Muller C-element, active-low reset: Q+ = A.B + Q.(A+B), Q = 0 while RESET_B = 0 | 14 | 11 | 5.28 | 15.52 | none; the kit has no C-element |
| tap | NWell tie to VDD, substrate tie to VSS | 0 | 2 | 0.96 | 2.82 | none: the kit's cells carry their ties |
| fill1 | one site of rails, NWell and pSD | 0 | 1 | 0.48 | 1.41 | sg13g2_fill_1, 1.81 um2 (goal: at most 1.81) |

## Run

`signoff run signoff/ichor.toml` in `.ci/run` on a clean clone of commit 66b28ae, 2026-12-19 (SIGNOFF OPEN;
drc, lvs, lef, abutment, original, pex, logic and rebuilt passed for c2r_x1, tap and fill1; docs/ci.md), figures
`c2r_x1.area_um2=15.523`, `tap.area_um2=2.8224`, `fill1.area_um2=1.4112`. The widths in sites are those of
build/gds/CELL.json written by `python3 -m ichor.build` in the same run.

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
