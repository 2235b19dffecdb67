* A wire of 1 Mohm joins its sub-nodes, and a tie just above that does not
.subckt quelt_finecap LP LN VTUNE VDD VSS
X1 LP gp1 cap_cmim l=10u w=10u
Rw1 gp1 gp1__a_1 1meg
Rfloat0 gp1 gp1__a_2 1.01meg
Cw1 gp1__a_1 VSS 1f
Cw2 gp1__a_2 VSS 2f
.ends quelt_finecap
