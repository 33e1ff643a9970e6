# ==================================================================================================
#  xnr2_x1.py
#  Layout source of the two-input XNOR
# ==================================================================================================
# Every gate is contacted on row L, which leaves room for the row's widest PMOS, 1.01 um, under the series
# pair OA, OB of the output stage.
WN = 0.74
WP = 1.01

# NMOS  Y -N- m -OA- VSS -OB- m | nd -NB- n2 -NA- VSS
# PMOS  VDD -N- Y -OA- p -OB- VDD | VDD -NB- nd -NA- VDD
COLUMNS = "Y/VDD N:nd m/Y OA:A VSS/p OB:B m/VDD | nd/VDD NB:B n2/nd NA:A VSS/VDD"

# Y is widened along row H by one column (3) for access vias on two Metal2 tracks.
METAL1 = {
    #      0   1  2  3  4   5  6   7   8  9  10 11
    "P2": "VDD nd nd nd .   .  VDD VDD .  .  .  VDD",
    "P1": ".   nd Y  nd nd  nd nd  nd  nd nd nd nd",
    "H":  ".   nd Y  Y  A   A  A   A   A  A  .  nd",
    "L":  ".   nd Y  A  A   B  B   B   B  A  A  nd",
    "N2": "Y   Y  Y  m  m   m  m   nd  nd nd nd nd",
    "N1": ".   .  m  m  VSS .  .   .   .  .  .  VSS",
}
