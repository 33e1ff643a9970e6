* ==================================================================================================
*  glitch2.cdl
*  Planted glitch test cell, not a library cell
* ==================================================================================================
.SUBCKT glitch2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* slow inverter chain, b3 = NOT B
* Each stage is loaded by 20 fF, so b3 lags B. When A and B rise together, Y follows A at once and falls only
* when b3 does, which gives one glitch in step AB 00 -> 11. In 11 -> 00 Y stays low, and 01 -> 10, 10 -> 01 and
* every single input change move Y at most once.
MN1 b1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 b1 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C1 b1 VSS 20f
MN2 b2 b1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 b2 b1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C2 b2 VSS 20f
MN3 b3 b2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 b3 b2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C3 b3 VSS 20f

* Y = NOT NAND(A, b3)
MN4 nd A x VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 x b3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 nd A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MP5 nd b3 VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MN6 Y nd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y nd VDD VDD sg13_lv_pmos w=1.01u l=0.13u
.ENDS glitch2
