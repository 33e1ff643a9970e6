* pulse1: a planted test cell for benches/function.py (tests/test_function_bench.py), not a library cell.
* Y = A AND a3, a3 = NOT A through three slow inverters (each loaded by 20 fF): its model says Y = 0, and Y does
* end each step at 0, but when A rises it pulses high until a3 falls, a glitch on a single input change.
.SUBCKT pulse1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 a1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 a1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C1 a1 VSS 20f
MN2 a2 a1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 a2 a1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C2 a2 VSS 20f
MN3 a3 a2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 a3 a2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
C3 a3 VSS 20f
MN4 nd A x VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 x a3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 nd A VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MP5 nd a3 VDD VDD sg13_lv_pmos w=0.69u l=0.13u
MN6 Y nd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y nd VDD VDD sg13_lv_pmos w=1.01u l=0.13u
.ENDS pulse1
