* ==================================================================================================
*  pulse1.cdl
*  Planted single-input glitch test cell, not a library cell
* ==================================================================================================
.SUBCKT pulse1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* slow inverter chain, a3 = NOT A
MN1 a1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 a1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C1 a1 VSS 20f
MN2 a2 a1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 a2 a1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C2 a2 VSS 20f
MN3 a3 a2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 a3 a2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C3 a3 VSS 20f

* Y = A AND a3
* Y ends every step at 0, as the model says, but pulses high when A rises until a3 falls.
MN4 nd A x VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 x a3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 nd A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MP5 nd a3 VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MN6 Y nd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y nd VDD VDD sg13_lv_pmos w=1.01u l=0.13u
.ENDS pulse1
