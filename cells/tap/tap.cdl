* tap: NWell and substrate ties (ICHOR ichor7t, IHP SG13G2); no devices. Schematic for LVS.
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS tap
