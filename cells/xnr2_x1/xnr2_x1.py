"""xnr2_x1 layout source: two-input XNOR, on the ichor7t template.

nd = NOT(A.B) (NA, NB), Y = NOT(nd.(A + B)) (OA, OB, N): the kit's xnor2 topology. The output stage's rising edge
runs through the series PMOS OB, OA, so every gate is contacted on row L, which leaves the PMOS room to be the
row's widest, 1.01 um (row H then lies over the PMOS Activ and carries wires only).
NMOS: Y -N- m -OA- VSS -OB- m | nd -NB- n2 -NA- VSS
PMOS: VDD -N- Y -OA- p -OB- VDD | VDD -NB- nd -NA- VDD
The column order and the Metal1 rows are the narrowest plan of tools/plan_cell.py (`python3 tools/plan_cell.py
xnr2_x1`), 9 sites; Y is widened along row H by one column (column 3) so that it has access vias on two Metal2
tracks.
"""
WN = 0.74
WP = 1.01

COLUMNS = "Y/VDD N:nd m/Y OA:A VSS/p OB:B m/VDD | nd/VDD NB:B n2/nd NA:A VSS/VDD"

METAL1 = {
    #      0   1  2  3  4   5  6   7   8  9  10 11
    "P2": "VDD nd nd nd .   .  VDD VDD .  .  .  VDD",
    "P1": ".   nd Y  nd nd  nd nd  nd  nd nd nd nd",
    "H": ".   nd Y  Y  A   A  A   A   A  A  .  nd",
    "L": ".   nd Y  A  A   B  B   B   B  A  A  nd",
    "N2": "Y   Y  Y  m  m   m  m   nd  nd nd nd nd",
    "N1": ".   .  m  m  VSS .  .   .   .  .  .  VSS",
}
