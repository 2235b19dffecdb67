* two-unit bank as written by the package: a leaf subcircuit repeated
.subckt leaf LP LN EN VSS
XC LP S cap_cmim w=5u l=5u
XS S EN LN VSS sg13_lv_nmos w=2u l=0.13u
.ends leaf
.subckt bank LP LN B0 B1 VSS
XU1 LP LN B0 VSS leaf
XU2 LP LN B1 VSS leaf
XD1 D1_LP D1_LN VSS VSS leaf
.ends bank
