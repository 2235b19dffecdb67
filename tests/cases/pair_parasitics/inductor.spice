* Line of an element the study does not know
.subckt quelt_ccpair LP LN VSS
X0 LP LN VSS VSS sg13_lv_nmos w=1u l=0.13u
L0 LP LN 1n
.ends quelt_ccpair
