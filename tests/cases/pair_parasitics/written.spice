* Written kit pair for the pair_parasitics tests
.subckt quelt_ccpair LP LN VSS
XA LP LN VSS VSS sg13_lv_nmos w=20u l=0.13u pre_layout=0
XB LN LP VSS VSS sg13_lv_nmos w=20u l=0.13u pre_layout=0
.ends quelt_ccpair
