* Stand-in for the pair's written subcircuit
.subckt quelt_ccpair LP LN VSS
XMa1 LP LN VSS VSS sg13_lv_nmos w=11u l=0.13u ng=2
.ends quelt_ccpair
