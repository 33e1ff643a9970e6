* ==================================================================================================
*  xnr2_x1.cdl
*  Two-input XNOR
* ==================================================================================================
.SUBCKT xnr2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* nd = NAND(A, B)
MNNB  nd  B   n2   VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNNA  n2  A   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPNB  nd  B   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPNA  nd  A   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
* Y = NOT(nd.(A + B)), B in two fingers
MNN   Y   nd  m    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNOA  m   A   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNOB  m   B   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNOB2 m   B   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPN   Y   nd  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPOA  p   A   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPOB  Y   B   p    VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPOB2 Y   B   p    VDD  sg13_lv_pmos  w=1.01u  l=0.13u
.ENDS xnr2_x1
