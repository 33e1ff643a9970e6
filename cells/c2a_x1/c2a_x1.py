"""c2a_x1 layout source: asymmetric C-element, on the ichor7t template.

State node n = NOT(A.(B + Q)), Q = NOT n (the output inverter, two fingers N1 and N2 on both sides of one Q
column). A = 0 pulls n up and clears Q; A = B = 1 pulls n down and sets Q; the Q-gated NMOS and PMOS are the
keeper that holds n while A = 1 and B = 0.
NMOS: VSS -N1- Q -N2- VSS -A- x -B- n -Q- x
PMOS: VDD -N1- Q -N2- VDD -A- n -B- xp -Q- VDD
The column order and the Metal1 rows come from tools/plan_cell.py (`python3 tools/plan_cell.py c2a_x1`, its
narrowest plan, 8 sites); pins A and B are widened along row H by one column each (columns 4 and 8), as the
plan's one-column pins are under M1.d, and 0.02 um of space is put before column 7 so that A's access via on
the Metal2 track at x = 2.16 keeps M1.b from B.
"""
WN = 0.74
WP = 0.69

SPACE = {7: 0.02}

COLUMNS = "VSS/VDD N1:n Q/Q N2:n VSS/VDD A:A x/n B:B n/xp Q:Q x/VDD"

METAL1 = {
    #      0   1 2 3 4   5 6 7 8 9 10
    "P2": "VDD n n n VDD . . . . . VDD",
    "P1": ".   n Q n n   n n n n n n",
    "H":  ".   n Q n A   A . B B . n",
    "L":  ".   . Q Q Q   Q Q Q Q Q n",
    "N2": ".   . Q . .   . . . n n n",
    "N1": "VSS . . . VSS . x x x x x",
}
