* c2r_x1: Muller C-element with active-low reset (ICHOR ichor7t, IHP SG13G2). Written as the schematic
* for LVS; it is not extracted from the layout.
* Q+ = A.B + Q.(A+B); Q = 0 while RESET_B = 0.
.SUBCKT c2r_x1 A B RESET_B Q VDD VSS
*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B
* state node n: pulled down by A.B (through x) and by (A+B).Q (through y), both to the foot F
MNA1 F A x VSS sg13_lv_nmos w=0.74u l=0.13u
MNB1 x B n VSS sg13_lv_nmos w=0.74u l=0.13u
MNA2 n A y VSS sg13_lv_nmos w=0.74u l=0.13u
MNB2 n B y VSS sg13_lv_nmos w=0.74u l=0.13u
MNQ1 y Q F VSS sg13_lv_nmos w=0.74u l=0.13u
MNR F RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* pulled up by !A.!B (through xp) and by (!A+!B).!Q (through yp); reset pulls it up
MPB1 xp B VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MPA1 n A xp VDD sg13_lv_pmos w=0.69u l=0.13u
MPA2 yp A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MPB2 yp B VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MPQ1 n Q yp VDD sg13_lv_pmos w=0.69u l=0.13u
MPR n RESET_B VDD VDD sg13_lv_pmos w=0.69u l=0.13u
* output inverter
MNN Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPN Q n VDD VDD sg13_lv_pmos w=0.69u l=0.13u
.ENDS c2r_x1
