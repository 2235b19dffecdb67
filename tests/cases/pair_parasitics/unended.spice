* Subcircuit with no end
.subckt quelt_ccpair LP LN VSS
X0 LP LN VSS VSS sg13_lv_nmos w=1u l=0.13u
