* A MIM whose top plate is not on a tank node
.subckt quelt_finecap LP LN VTUNE VDD VSS
X1 VDD gp1 cap_cmim l=10u w=10u
Cw1 gp1 VSS 1f
.ends quelt_finecap
