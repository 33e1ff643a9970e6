* ==================================================================================================
*  dynl.spice
*  Planted dynamic latch test cell, not a library cell
* ==================================================================================================
.subckt dynl D GATE Q VDD VSS

* gate inverter
XMI1 gb GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMI2 gb GATE VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* transmission gate onto the storage node
XMT1 sn GATE D VSS sg13_lv_nmos w=0.74u l=0.13u
XMT2 sn gb D VDD sg13_lv_pmos w=1.0u l=0.13u

* storage node, 50 fF and no keeper
CS sn VSS 50f

* output buffer
XMB1 qb sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMB2 qb sn VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMO1 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMO2 Q qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends dynl
