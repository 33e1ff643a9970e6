# ==================================================================================================
#  review_walks.toml
#  Two input histories of clken_x1's A to Y rise
# ==================================================================================================
# Both walks end at A = B = C = 1 with Y = 0, then A falls and Y rises (when B&C). At the fourth review,
# with plain ngspice on the extracted netlist and Liberty of commit dfa6593, the first took 137.0 ps and the
# second 154.5 ps, against 146.5 ps in that Liberty (design review P5-1).
cell    = "clken_x1"
corner  = "typ_1p20V_25C"
slew_ps = 150.0
load_ff = 10.0
pin     = "A"
level   = 0
when    = "B&C"
edge    = "rise"

[[walk]]
text      = "A0 B1 C1 Y1 > A1"
review_ps = 137.0

[[walk]]
text      = "A1 B1 C0 Y0 > C1"
review_ps = 154.5
