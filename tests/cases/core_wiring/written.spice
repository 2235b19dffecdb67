** Stand-in for the core's LVS schematic: the four primitives, a divider unit and their subcircuits
.subckt quelt_vco_core VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT
xpair LP LN VSS quelt_ccpair
xmirror VDD IBIAS LCT VSS quelt_pmirror
xbank LP LN B0 B1 B2 VB VDD VSS quelt_capbank3
xfine LP LN VTUNE VDD VSS quelt_finecap
RD1 VB VSS 100k
RD2 VDD VB 30k
.ends
.subckt quelt_ccpair LP LN VSS
C1 LP LN 1f
.ends quelt_ccpair
