# ==================================================================================================
#  c2a_x1.py
#  Layout source of the asymmetric C-element
# ==================================================================================================
WN = 0.74
WP = 0.69

# 0.02 um before column 7 keeps A's access via on the Metal2 track at x = 2.16 M1.b away from B.
SPACE = {7: 0.02}

# NMOS  VSS -N1- Q -N2- VSS -A- x -B- n -Q- x
# PMOS  VDD -N1- Q -N2- VDD -A- n -B- xp -Q- VDD
COLUMNS = "VSS/VDD N1:n Q/Q N2:n VSS/VDD A:A x/n B:B n/xp Q:Q x/VDD"

# A and B are widened along row H by one column each (4 and 8), because one gate pad alone is under M1.d.
METAL1 = {
    #      0   1 2 3 4   5 6 7 8 9 10
    "P2": "VDD n n n VDD . . . . . VDD",
    "P1": ".   n Q n n   n n n n n n",
    "H":  ".   n Q n A   A . B B . n",
    "L":  ".   . Q Q Q   Q Q Q Q Q n",
    "N2": ".   . Q . .   . . . n n n",
    "N1": "VSS . . . VSS . x x x x x",
}
