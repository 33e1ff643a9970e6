# ==================================================================================================
#  c2r_x1.py
#  Layout source of the Muller C-element with reset
# ==================================================================================================
WN = 0.74
WP = 0.69

# Column 14 moves right so that RESET_B, widened along row H, gets access vias on two Metal2 tracks.
SPACE = {14: 0.06}

# NMOS  n -A2- y -B2- n -B1- x -A1- F | y -Q1- F -R- VSS -N- Q
# PMOS  VDD -A2- yp -B2- VDD -B1- xp -A1- n | yp -Q1- n -R- VDD -N- Q
COLUMNS = "n/VDD A2:A y/yp B2:B n/VDD B1:B x/xp A1:A F/n | y/yp Q1:Q F/n R:RESET_B VSS/VDD N:n Q/Q"

METAL1 = {
    #      0   1 2  3  4   5 6  7  8  9  10 11      12      13      14 15
    "P2": "VDD . .  .  VDD . .  yp yp yp .  .       .       VDD     .  .",
    "P1": ".   . yp yp yp  yp yp yp n  n  n  n       n       n       n  Q",
    "H":  ".   A A  A  A   A A  A  n  .  .  RESET_B RESET_B RESET_B n  Q",
    "L":  ".   . .  B  B   B .  n  n  .  Q  Q       Q       Q       Q  Q",
    "N2": "n   n n  n  n   n n  n  F  F  F  F       .       .       .  Q",
    "N1": ".   . y  y  y   y y  y  y  y  .  .       .       VSS     .  .",
}
