* Garbled capacitor value
.subckt quelt_ccpair LP LN VSS
X0 LP LN VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 LP LN 2ff
.ends quelt_ccpair
