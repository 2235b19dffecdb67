* Netlist with every own subcircuit once
.subckt quelt_ccpair LP LN VSS
XA LP LN VSS VSS sg13_lv_nmos w=110u l=0.13u ng=20
.ends quelt_ccpair
.subckt quelt_vco_core VDD VSS LP LN
xpair LP LN VSS quelt_ccpair
XR VDD VSS VSS rppd w=1e-6
+ l=2e-6 b=0
.ends
.subckt quelt_vco_drv INP INN VSS
XC INP VSS cap_cmim w=10.8e-6 l=10.8e-6
.ends
.subckt quelt_vco VDD VSS LP LN
xcore VDD VSS LP LN quelt_vco_core
xdriver LP LN VSS quelt_vco_drv
.ends
