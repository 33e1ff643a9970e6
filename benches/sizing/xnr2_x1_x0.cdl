* ==================================================================================================
*  xnr2_x1_x0.cdl
*  Two-input XNOR before the second B finger
* ==================================================================================================
* xnr2_x1 as drawn at commit 9efae94, the base of alternatives x0 to x2.
.SUBCKT xnr2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* nd = NAND(A, B)
MNNB  nd  B   n2   VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNNA  n2  A   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPNB  nd  B   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPNA  nd  A   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
* Y = NOT(nd.(A + B))
MNN   Y   nd  m    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNOA  m   A   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNOB  m   B   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPN   Y   nd  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPOA  Y   A   p    VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPOB  p   B   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
.ENDS xnr2_x1
