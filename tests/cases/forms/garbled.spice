* A MOS line with a stray word among its parameters
.subckt bank LP LN B0 B1 VDD VSS
XSW LP B0 LN VSS sg13_lv_nmos w=8u l=0.13u ng=4 stray
.ends bank
