* c2a_x1: asymmetric C-element (ICHOR ichor7t, IHP SG13G2). Written as the schematic for LVS; it is not
* extracted from the layout.
* Q+ = A.(B + Q): A = 0 clears Q; A = B = 1 sets it; B alone gates only the rising edge.
.SUBCKT c2a_x1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
* state node n = NOT(A.(B + Q)): pulled down by A in series with B or Q (through x);
* the Q-gated NMOS and PMOS are the keeper that holds n while A = 1 and B = 0
MNA x A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n B x VSS sg13_lv_nmos w=0.74u l=0.13u
MNQ n Q x VSS sg13_lv_nmos w=0.74u l=0.13u
* pulled up by !A, and by !B.!Q (through xp)
MPA n A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MPQ xp Q VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MPB n B xp VDD sg13_lv_pmos w=0.69u l=0.13u
* output inverter, two fingers
MNN1 Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNN2 Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPN1 Q n VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MPN2 Q n VDD VDD sg13_lv_pmos w=0.69u l=0.13u
.ENDS c2a_x1
