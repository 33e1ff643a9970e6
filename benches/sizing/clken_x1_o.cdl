* ==================================================================================================
*  clken_x1_o.cdl
*  Click enable with a NOR and inverter, not drawn
* ==================================================================================================
* Y = !A.B.C + A.!B.!C as (!A.!nd) + (A.!o) with o = B + C, 20 devices, the base of alternatives o1 to o3.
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
* nr = NOR(B, C)
MNOB  nr  B   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNOC  nr  C   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPOB  r   B   VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPOC  nr  C   r    VDD  sg13_lv_pmos  w=0.69u  l=0.13u
* o = NOT nr
MNIO  o   nr  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPIO  o   nr  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
* pull-down of Y, (A + nd).(Ab + o)
MNA   Y   A   k    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNN   Y   nd  k    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNAB  k   Ab  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNO   k   o   VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
* pull-up of Y, A then nd, Ab then o
MPA   u   A   VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPN   Y   nd  u    VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPAB  v   Ab  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPO   Y   o   v    VDD  sg13_lv_pmos  w=1.01u  l=0.13u
.ENDS clken_x1
