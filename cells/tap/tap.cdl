* ==================================================================================================
*  tap.cdl
*  NWell and substrate tie cell
* ==================================================================================================
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS tap
