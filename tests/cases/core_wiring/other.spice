** A core schematic that places another set of cells
.subckt quelt_vco_core VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT
xpair LP LN VSS quelt_ccpair
xfine LP LN VTUNE VDD VSS quelt_finecap
.ends
