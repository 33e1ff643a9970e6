# ==================================================================================================
#  clken_x1.py
#  Layout source of the Click enable gate
# ==================================================================================================
WN = 0.74
WP = 0.69

# Gates contacted on row L, or joined in poly to such a gate, carry the row's widest PMOS.
WP_GATES = {"A": 1.01, "N": 1.01, "B1": 1.01, "B2": 1.01, "C1": 1.01, "C2": 1.01, "C3": 1.01}

# B and C each have three fingers, joined in poly, with one gate contact each (B3 on row H, C3 on row L).
SPACE = {14: 0.005, 16: 0.005, 22: 0.005}

JOIN = ("B1 B2 B3", "C1 C2 C3")

# NMOS  Ab -IA- VSS | k -A- Y -Ab- m -N- VSS -B1- k -B2- VSS -B3- k -C1- VSS -C2- k -C3- VSS -NB- g -NC- nd
# PMOS  Ab -IA- VDD | VDD -A- u -Ab- Y -N- u -B1- h -B2- u -B3- h -C1- VDD -C2- h -C3- VDD -NB- nd -NC- VDD
COLUMNS = ("Ab/Ab IA:A VSS/VDD | k/VDD A:A Y/u Ab:Ab m/Y N:nd VSS/u B1:B k/h B2:B VSS/u B3:B k/h "
           "C1:C VSS/VDD C2:C k/h C3:C VSS/VDD NB:B g/nd NC:C nd/VDD")

# Plan of `python3 tools/plan_cell.py clken_x1`, with A's wire on row L carried on to its own gate (column 4), so
# that A has an access via.
METAL1 = {
    #      0  1  2   3   4  5  6  7 8  9   10 11 12 13 14 15 16 17  18 19 20 21  22 23 24 25
    "P2": ".  .  VDD VDD .  .  u  u u  u   u  u  u  u  .  .  .  VDD .  .  .  VDD .  .  .  VDD",
    "P1": "Ab .  .   .   .  u  u  Y .  .   .  h  h  h  h  h  h  h   h  h  .  .   .  nd nd .",
    "H":  "Ab Ab Ab  Ab  Ab Ab Ab Y .  .   .  .  .  .  B  B  B  B   B  B  B  B   B  .  nd nd",
    "L":  "Ab A  A   A   A  Y  Y  Y nd nd  nd nd nd nd nd nd nd nd  nd nd C  C   C  C  C  nd",
    "N2": "Ab .  .   k   k  Y  .  . k  k   k  k  k  k  k  k  k  k   k  nd nd nd  nd nd nd nd",
    "N1": ".  .  VSS .   k  k  k  k k  VSS .  .  .  VSS .  .  .  VSS k  k  .  VSS .  .  .  .",
}
