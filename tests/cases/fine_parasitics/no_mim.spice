* No MIM, so no gate node
.subckt quelt_finecap LP LN VTUNE VDD VSS
X1 VTUNE gp1 VTUNE VSS sg13_lv_nmos w=1u l=0.2u
Cw1 gp1 VSS 1f
.ends quelt_finecap
