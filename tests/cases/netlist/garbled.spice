* pair with a line that is no device
.subckt pair LP LN VSS
XMa1 LP LN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
Q1 LP LN VSS npn13G2
.ends pair
