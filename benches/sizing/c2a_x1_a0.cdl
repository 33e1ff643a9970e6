* ==================================================================================================
*  c2a_x1_a0.cdl
*  Asymmetric C-element before the A fingers
* ==================================================================================================
* c2a_x1 as drawn at commit 855ed60, the base of alternatives a0 to a5.
.SUBCKT c2a_x1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
* pull-down of n, A then B or Q
MNA   x   A  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNB   n   B  x    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNQ   n   Q  x    VSS  sg13_lv_nmos  w=0.74u  l=0.13u
* pull-up of n, A or B and Q
MPA   n   A  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPQ   xp  Q  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPB   n   B  xp   VDD  sg13_lv_pmos  w=0.69u  l=0.13u
* output inverter, two fingers
MNN1  Q   n  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MNN2  Q   n  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u
MPN1  Q   n  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
MPN2  Q   n  VDD  VDD  sg13_lv_pmos  w=0.69u  l=0.13u
.ENDS c2a_x1
