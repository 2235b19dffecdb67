* Kit pair with wire capacitors and no wire resistors, for the pair_parasitics tests
* 2 fF across and 3 fF and 5 fF to VSS give 2 + 8 / 4 = 4 fF of differential capacitance.
.subckt quelt_ccpair LP LN VSS
X0 LP LN VSS VSS sg13_lv_nmos w=20u l=0.13u pre_layout=0
X1 LN LP VSS VSS sg13_lv_nmos w=20u l=0.13u pre_layout=0
Cw0 LP LN 2f
Cw1 LP VSS 3f
Cw2 LN VSS 5f
.ends quelt_ccpair
