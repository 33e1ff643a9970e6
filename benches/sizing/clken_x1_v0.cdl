* ==================================================================================================
*  clken_x1_v0.cdl
*  Click enable gate before the B and C fingers
* ==================================================================================================
* clken_x1 as drawn at commit 855ed60, the base of alternatives v0 to v9.
.SUBCKT clken_x1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* Ab = NOT A
MNIA  Ab  A   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPIA  Ab  A   VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
* nd = NAND(B, C)
MNNB  g   B   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNNC  nd  C   g    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPNB  nd  B   VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPNC  nd  C   VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
* pull-down of Y, A.(B + C) and Ab.nd
MNA   Y   A   k    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNB   k   B   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNC   k   C   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNAB  Y   Ab  m    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNN   m   nd  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
* pull-up of Y, A || (B, C) then Ab || nd
MPA   u   A   VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPB   h   B   u    VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPC   h   C   VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPAB  Y   Ab  u    VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPN   Y   nd  u    VDD  sg13_lv_pmos  w=0.69u  l=0.13u
.ENDS clken_x1
