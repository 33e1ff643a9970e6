* dynl: a planted test cell for the hold bench's hand calculation (tests/test_hold_bench.py); not a library cell.
* A dynamic latch: while GATE = 1 a transmission gate copies D onto the storage node sn, which carries an explicit
* 50 fF capacitor and nothing that restores it; Q = sn through two inverters. With no keeper, the charge that flips
* the stored value is about the node's capacitance times the swing to the first inverter's threshold,
* 50 fF x 0.6 V = 30 fC at 1.2 V.
.subckt dynl D GATE Q VDD VSS
XMI1 gb GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMI2 gb GATE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMT1 sn GATE D VSS sg13_lv_nmos w=0.74u l=0.13u
XMT2 sn gb D VDD sg13_lv_pmos w=1.0u l=0.13u
CS sn VSS 50f
XMB1 qb sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMB2 qb sn VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMO1 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMO2 Q qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends dynl
