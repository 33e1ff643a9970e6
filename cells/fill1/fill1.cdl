* ==================================================================================================
*  fill1.cdl
*  One-site filler of rails and wells
* ==================================================================================================
.SUBCKT fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS fill1
