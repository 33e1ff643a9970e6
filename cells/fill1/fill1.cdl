* fill1: one site of rails and wells (ICHOR ichor7t, IHP SG13G2); no devices. Schematic for LVS.
.SUBCKT fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS fill1
