* ==================================================================================================
*  c2a_x1.cdl
*  Asymmetric C-element
* ==================================================================================================
.SUBCKT c2a_x1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
* pull-down of n, A on two fingers then B or Q
MNA1  x   A  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNA2  x   A  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNB   n   B  x    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNQ   n   Q  x    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
* pull-up of n, A on two fingers or B and Q
MPA1  n   A  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPA2  n   A  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPQ   xp  Q  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPB   n   B  xp   VDD  sg13_lv_pmos  w=1.01u  l=0.13u
* output inverter, two fingers
MNN1  Q   n  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNN2  Q   n  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPN1  Q   n  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
MPN2  Q   n  VDD  VDD  sg13_lv_pmos  w=1.01u  l=0.13u
.ENDS c2a_x1
