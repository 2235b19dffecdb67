* An element the extraction never writes
.subckt quelt_finecap LP LN VTUNE VDD VSS
X1 LP gp1 cap_cmim l=10u w=10u
L1 gp1 VSS 1n
.ends quelt_finecap
