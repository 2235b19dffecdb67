* Small extracted pair for the pair_parasitics tests
* One device a side, one resistor of every path and one capacitor of every coupling.
.subckt quelt_ccpair LP LN VSS
X0 LP__d LN__g VSS__s VSS__b sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 LN__d LP__g VSS__s VSS__b sg13_lv_nmos w=1u l=0.13u pre_layout=0
Rw0 LP LP__rail 0.5
Rw1 LP__rail LP__d 2
Rw2 LP__rail LP__g 8
Rw3 LN LN__rail 0.5
Rw4 LN__rail LN__d 2
Rw5 LN__rail LN__g 8
Rw6 VSS VSS__s 1
Rw7 VSS__s VSS__b 3k
Cw0 LP__rail LN__rail 2f
Cw1 LP__d VSS 3f
Cw2 LN__d VSS__s 3.5f
Cw3 LP__g LN__d 0.25f
.ends quelt_ccpair
