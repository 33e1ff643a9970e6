* xnr2_x1: two-input XNOR (ICHOR ichor7t, IHP SG13G2). Written as the schematic for LVS; it is not extracted
* from the layout.
* Y = NOT(A XOR B): nd = NOT(A.B), Y = NOT(nd.(A + B)).
.SUBCKT xnr2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* nd = NAND(A, B)
MNNB nd B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNNA n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPNB nd B VDD VDD sg13_lv_pmos w=1.01u l=0.13u
MPNA nd A VDD VDD sg13_lv_pmos w=1.01u l=0.13u
* Y = NOT(nd.(A + B)): pulled down by nd in series with A || B, pulled up by nd or by B and A in series
MNN Y nd m VSS sg13_lv_nmos w=0.74u l=0.13u
MNOA m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNOB m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPN Y nd VDD VDD sg13_lv_pmos w=1.01u l=0.13u
MPOA Y A p VDD sg13_lv_pmos w=1.01u l=0.13u
MPOB p B VDD VDD sg13_lv_pmos w=1.01u l=0.13u
.ENDS xnr2_x1
