* A capacitor whose value does not parse
.subckt quelt_finecap LP LN VTUNE VDD VSS
X1 LP gp1 cap_cmim l=10u w=10u
Cw1 gp1 VSS two
.ends quelt_finecap
