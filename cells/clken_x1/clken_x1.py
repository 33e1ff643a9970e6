# ==================================================================================================
#  clken_x1.py
#  Layout source of the Click enable gate
# ==================================================================================================
WN = 0.74
WP = 0.69

# Space before columns 7 and 8 gives Y access vias on a second Metal2 track in the same 13 sites.
SPACE = {7: 0.15, 8: 0.05}

# NMOS  Ab -IA- VSS | k -A- Y -Ab- m -N- VSS -B- k -C- VSS -NB- g -NC- nd
# PMOS  Ab -IA- VDD | VDD -A- u -Ab- Y -N- u -B- h -C- VDD -NB- nd -NC- VDD
COLUMNS = "Ab/Ab IA:A VSS/VDD | k/VDD A:A Y/u Ab:Ab m/Y N:nd VSS/u B:B k/h C:C VSS/VDD NB:B g/nd NC:C nd/VDD"

METAL1 = {
    #      0  1  2   3   4  5  6  7 8  9   10 11 12 13  14 15 16 17
    "P2": ".  .  VDD VDD .  .  u  u u  u   .  .  .  VDD .  .  .  VDD",
    "P1": "Ab .  .   .   .  u  u  Y .  .   .  nd nd nd  nd nd nd nd",
    "H":  "Ab Ab Ab  Ab  Ab Ab Ab Y .  nd  nd nd C  C   C  C  C  nd",
    "L":  "Ab A  A   A   A  Y  Y  Y nd nd  B  B  B  B   B  .  .  nd",
    "N2": "Ab .  .   k   k  Y  .  . k  k   k  k  .  .   .  .  .  nd",
    "N1": ".  .  VSS .   k  k  k  k k  VSS .  .  .  VSS .  .  .  .",
}
