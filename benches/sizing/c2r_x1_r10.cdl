* ==================================================================================================
*  c2r_x1_r10.cdl
*  Muller C-element with reset, sizing alternative r10
* ==================================================================================================
* c2r_x1 as drawn with a second reset column (MNR2, MPR2).
.SUBCKT c2r_x1 A B RESET_B Q VDD VSS
*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B
* pull-down of n, A.B and (A+B).Q
MNA1  F   A        x    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNB1  x   B        n    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNA2  n   A        y    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNB2  n   B        y    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNQ1  y   Q        F    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNR   F   RESET_B  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNR2  F   RESET_B  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
* pull-up of n, mirror and reset
MPB1  xp  B        VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPA1  n   A        xp   VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPA2  yp  A        VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPB2  yp  B        VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPQ1  n   Q        yp   VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPR   n   RESET_B  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPR2  n   RESET_B  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
* output inverter
MNN   Q   n        VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPN   Q   n        VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
.ENDS c2r_x1
