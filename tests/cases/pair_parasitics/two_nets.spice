* Wire resistor between LP and LN
.subckt quelt_ccpair LP LN VSS
X0 LP LN VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 LP__a LN__b 1
.ends quelt_ccpair
