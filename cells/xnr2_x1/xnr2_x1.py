# ==================================================================================================
#  xnr2_x1.py
#  Layout source of the two-input XNOR
# ==================================================================================================
# Every gate is contacted on row L, which leaves room for the row's widest PMOS, 1.01 um, in the output stage's
# series pair. B has two fingers there, OB and OB2.
WN = 0.74
WP = 1.01

# NMOS  Y -N- m -OB- VSS -OB2- m | m -OA- VSS -NA- n2 -NB- nd
# PMOS  VDD -N- Y -OB- p -OB2- Y | p -OA- VDD -NA- nd -NB- VDD
COLUMNS = "Y/VDD N:nd m/Y OB:B VSS/p OB2:B m/Y | m/p OA:A VSS/VDD NA:A n2/nd NB:B nd/VDD"

METAL1 = {
    #      0   1  2  3  4   5  6  7  8  9   10 11 12 13
    "P2": "VDD .  .  .  p   p  p  p  .  VDD .  .  .  VDD",
    "P1": ".   Y  Y  Y  Y   Y  Y  .  .  .   .  nd .  .",
    "H":  "Y   Y  nd nd nd  nd nd nd nd nd  nd nd nd nd",
    "L":  "Y   nd nd B  B   B  B  B  A  A   A  .  B  nd",
    "N2": "Y   .  .  m  m   m  m  B  B  B   B  B  B  nd",
    "N1": ".   .  m  m  VSS .  m  m  .  VSS .  .  .  .",
}
