# ==================================================================================================
#  c2a_x1.py
#  Layout source of the asymmetric C-element
# ==================================================================================================
# Every gate is contacted on row L, which leaves room for the row's widest PMOS, 1.01 um.
WN = 0.74
WP = 1.01

# NMOS  VSS -N1- Q -N2- VSS -A1- x -A2- VSS | n -B- x -Q- n
# PMOS  VDD -N1- Q -N2- VDD -A1- n -A2- VDD | n -B- xp -Q- VDD
COLUMNS = "VSS/VDD N1:n Q/Q N2:n VSS/VDD A1:A x/n A2:A VSS/VDD | n/n B:B x/xp Q:Q n/VDD"

# B is widened along row L by one column (9), because one gate pad alone is under M1.d.
METAL1 = {
    #      0   1 2 3 4   5 6 7 8   9 10 11 12 13
    "P2": "VDD n n n VDD . . . VDD . .  .  .  VDD",
    "P1": ".   n Q n n   n n n n   n n  n  n  n",
    "H":  ".   n Q Q Q   Q Q Q Q   Q Q  Q  Q  n",
    "L":  ".   n Q n .   A A A .   B B  .  Q  n",
    "N2": ".   n Q n .   . x x x   x x  x  n  n",
    "N1": "VSS n n n VSS . . . VSS n n  n  n  .",
}
