* Node that no port names
.subckt quelt_ccpair LP LN VSS
X0 LP LN VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 LP a_10_20# 1f
.ends quelt_ccpair
