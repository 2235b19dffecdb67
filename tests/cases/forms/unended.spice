* A subcircuit with no end
.subckt bank LP LN B0 B1 VDD VSS
XSW LP B0 LN VSS sg13_lv_nmos w=8u l=0.13u ng=4
